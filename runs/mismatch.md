# mismatch

Made by `make mismatch` (`python3 benches/mismatch.py 10 11`), which ran
`signoff sim signoff/locsine.toml tone --corner tt --samples 10 -j 11` from 2026-12-22 07:33 UTC.

The whole circuit at tt with the kit's mismatch models, one fixed seed a sample. Each sample runs the
tone bench: its own trim search from code 8, then the tone at the chosen code, 4 whole periods after
650 ns. The common-mode figures are the mean of each integrator node pair less vcm over those periods.
The nominal line is the same bench without mismatch.

| seed | trim code | amplitude after trim (dB) | THD (dBc) | SFDR (dB) | x common mode (mV) | y common mode (mV) | amplitude at code 8 (dB) | measurements |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 7 | 0.00 | -54.93 | 55.01 | -1.10 | 3.68 | -1.14 | 6 |
| 2 | 7 | 0.00 | -53.95 | 54.61 | -5.33 | 2.17 | -0.79 | 6 |
| 3 | 7 | -0.04 | -54.41 | 54.51 | -5.94 | 0.04 | -0.58 | 6 |
| 4 | 7 | 0.09 | -54.23 | 54.28 | -9.30 | -2.85 | -0.64 | 6 |
| 5 | 8 | 0.07 | -55.20 | 55.31 | -7.19 | 1.86 | -0.36 | 6 |
| 6 | 8 | 0.01 | -54.93 | 55.60 | -4.24 | -2.67 | -0.36 | 6 |
| 7 | 7 | 0.04 | -54.60 | 54.69 | -6.53 | -3.58 | -0.71 | 6 |
| 8 | 7 | 0.01 | -54.47 | 54.60 | 1.25 | 7.85 | -0.65 | 6 |
| 9 | 7 | 0.10 | -54.29 | 54.31 | -4.75 | -4.22 | -0.39 | 6 |
| 10 | 7 | 0.02 | -54.37 | 54.47 | -7.14 | 0.62 | -0.67 | 6 |
| least | 7.00 | -0.04 | -55.20 | 54.28 | -9.30 | -4.22 | -1.14 | 6.00 |
| most | 8.00 | 0.10 | -53.95 | 55.60 | 1.25 | 7.85 | -0.36 | 6.00 |
| mean | 7.20 | 0.03 | -54.54 | 54.74 | -5.03 | 0.29 | -0.63 | 6.00 |
| nominal | 7 | 0.04 | -54.42 | 54.42 | -7.20 | -1.39 | -0.58 | 6 |

10 of 10 samples gave figures.
