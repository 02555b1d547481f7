# mismatch

Made by `make mismatch` (`python3 benches/mismatch.py 10 4`), which ran
`signoff sim signoff/locsine.toml tone --corner tt --samples 10 -j 4` from 2026-12-23 09:08 UTC.

The whole circuit at tt with the kit's mismatch models, one fixed seed a sample. Each sample runs the
tone bench: its own trim search from code 8, then the tone at the chosen code, 4 whole periods after
650 ns. The common-mode figures are the mean of each integrator node pair less vcm over those periods.
The nominal line is the same bench without mismatch.

| seed | trim code | amplitude after trim (dB) | THD (dBc) | SFDR (dB) | x common mode (mV) | y common mode (mV) | amplitude at code 8 (dB) | measurements |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 8 | -0.19 | -56.12 | 56.19 | -0.55 | 0.76 | -0.58 | 6 |
| 2 | 8 | -0.04 | -55.46 | 56.05 | 1.16 | -2.22 | -0.52 | 6 |
| 3 | 8 | -0.18 | -55.73 | 56.12 | -0.11 | 1.38 | -0.56 | 6 |
| 4 | 8 | -0.06 | -55.66 | 55.78 | 0.27 | 3.32 | -0.48 | 6 |
| 5 | 8 | -0.14 | -55.69 | 55.83 | -1.07 | -0.41 | -0.59 | 6 |
| 6 | 8 | -0.21 | -55.77 | 55.79 | -0.37 | 0.09 | -0.57 | 6 |
| 7 | 8 | -0.06 | -55.38 | 55.51 | -1.72 | 0.22 | -0.45 | 6 |
| 8 | 8 | -0.20 | -56.15 | 56.22 | 0.76 | -0.72 | -0.63 | 6 |
| 9 | 8 | -0.16 | -55.56 | 55.84 | 4.16 | 2.16 | -0.58 | 6 |
| 10 | 8 | -0.10 | -55.24 | 55.72 | 1.58 | 2.24 | -0.45 | 6 |
| least | 8.00 | -0.21 | -56.15 | 55.51 | -1.72 | -2.22 | -0.63 | 6.00 |
| most | 8.00 | -0.04 | -55.24 | 56.22 | 4.16 | 3.32 | -0.45 | 6.00 |
| mean | 8.00 | -0.13 | -55.68 | 55.90 | 0.41 | 0.68 | -0.54 | 6.00 |
| nominal | 8 | -0.13 | -55.92 | 55.93 | 0.86 | 1.03 | -0.52 | 6 |

10 of 10 samples gave figures.
