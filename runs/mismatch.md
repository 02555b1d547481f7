# mismatch

Made by `make mismatch` (`python3 benches/mismatch.py 10 3`), which ran
`signoff sim signoff/locsine.toml tone --corner tt --samples 10 -j 3` from 2026-12-24 00:17 UTC.

The whole circuit at tt with the kit's mismatch models, one fixed seed a sample. Each sample runs the
tone bench: its own trim search from code 8, then the tone at the chosen code, 4 whole periods after
650 ns. The common-mode figures are the mean of each integrator node pair less vcm over those periods.
The nominal line is the same bench without mismatch.

| seed | trim code | amplitude after trim (dB) | THD (dBc) | SFDR (dB) | x common mode (mV) | y common mode (mV) | amplitude at code 8 (dB) | measurements |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 8 | -0.29 | -55.98 | 56.50 | -2.79 | 0.31 | -0.56 | 6 |
| 2 | 8 | -0.11 | -55.84 | 56.05 | 0.78 | 0.58 | -0.47 | 6 |
| 3 | 8 | -0.17 | -56.03 | 56.21 | -2.21 | 1.66 | -0.57 | 6 |
| 4 | 8 | -0.02 | -54.13 | 56.02 | 1.25 | 2.58 | -0.48 | 6 |
| 5 | 8 | -0.21 | -55.82 | 55.92 | -1.17 | 0.11 | -0.57 | 6 |
| 6 | 8 | -0.21 | -55.93 | 56.17 | 0.76 | 4.59 | -0.62 | 6 |
| 7 | 8 | -0.09 | -55.48 | 56.08 | -0.21 | 2.93 | -0.46 | 6 |
| 8 | 8 | -0.23 | -55.70 | 56.25 | 0.68 | 0.25 | -0.62 | 6 |
| 9 | 8 | -0.21 | -56.14 | 56.23 | 5.46 | -2.91 | -0.52 | 6 |
| 10 | 8 | -0.03 | -55.53 | 55.97 | 0.38 | -0.83 | -0.47 | 6 |
| least | 8.00 | -0.29 | -56.14 | 55.92 | -2.79 | -2.91 | -0.62 | 6.00 |
| most | 8.00 | -0.02 | -54.13 | 56.50 | 5.46 | 4.59 | -0.46 | 6.00 |
| mean | 8.00 | -0.16 | -55.66 | 56.14 | 0.29 | 0.93 | -0.53 | 6.00 |
| nominal | 8 | -0.14 | -56.14 | 56.18 | 0.87 | 1.03 | -0.53 | 6 |

10 of 10 samples gave figures.
