# mismatch

Made by `make mismatch` (`python3 benches/mismatch.py 10 2`), which ran
`signoff sim signoff/locsine.toml tone --corner tt --samples 10 -j 2` from 2026-12-22 00:08 UTC.

The whole circuit at tt with the kit's mismatch models, one fixed seed a sample. Each sample runs the
tone bench: its own trim search from code 8, then the tone at the chosen code, 4 whole periods after
650 ns. The common-mode figures are the mean of each integrator node pair less vcm over those periods.
The nominal line is the same bench without mismatch.

| seed | trim code | amplitude after trim (dB) | THD (dBc) | SFDR (dB) | x common mode (mV) | y common mode (mV) | amplitude at code 8 (dB) | measurements |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 9 | 0.07 | -58.46 | 58.85 | 86.75 | 58.76 | -0.10 | 6 |
| 2 | 9 | -0.03 | -61.95 | 63.46 | 60.44 | 37.32 | -0.35 | 6 |
| 3 | 9 | 0.06 | -60.52 | 61.18 | 48.42 | 55.09 | -0.25 | 6 |
| 4 | 9 | -0.17 | -58.41 | 58.70 | 107.47 | 63.76 | -0.40 | 6 |
| 5 | 9 | 0.17 | -58.17 | 58.65 | 61.04 | 58.31 | -0.29 | 6 |
| 6 | 9 | 0.14 | -68.21 | 69.38 | 66.53 | 73.89 | -0.40 | 6 |
| 7 | 9 | -0.12 | -63.47 | 64.91 | 73.70 | 41.68 | -0.13 | 6 |
| 8 | 9 | 0.30 | -55.88 | 56.19 | 49.35 | 55.59 | -0.06 | 6 |
| 9 | 9 | 0.17 | -57.87 | 58.25 | 123.24 | 75.54 | -0.27 | 6 |
| 10 | 9 | 0.07 | -57.83 | 58.15 | 81.45 | 56.82 | -0.25 | 6 |
| least | 9.00 | -0.17 | -68.21 | 56.19 | 48.42 | 37.32 | -0.40 | 6.00 |
| most | 9.00 | 0.30 | -55.88 | 69.38 | 123.24 | 75.54 | -0.06 | 6.00 |
| mean | 9.00 | 0.07 | -60.08 | 60.77 | 75.84 | 57.68 | -0.25 | 6.00 |
| nominal | 9 | 0.16 | -68.16 | 68.30 | 72.44 | 51.39 | -0.14 | 6 |

10 of 10 samples gave figures.
