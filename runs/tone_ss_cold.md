# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-24 00:10 UTC, corner ss_cold. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 117.18 | -62.27 | 62.31 | 14220 | 4.9 |
| search | 3 | 48.21 | -64.74 | 61.14 | 14220 | 3.8 |
| search | 11 | 191.58 | -56.87 | 56.90 | 14220 | 3.7 |
| search | 13 | 167.74 | -59.17 | 59.23 | 14220 | 3.5 |
| search | 10 | 170.16 | -58.75 | 58.77 | 14220 | 3.6 |
| search | 12 | 190.78 | -56.99 | 57.02 | 14220 | 3.5 |
| final | 11 | 201.54 | -55.48 | 55.51 | 14202 | 4.6 |

| figure | value |
|---|---|
| trim_code | 11 |
| measurements | 6 |
| untrimmed_error_db | -4.643 |
| search_amplitude_error_db | -0.374 |
| search_thd_db | -56.87 |
| amplitude_error_db | 0.067 |
| thd_db | -55.48 |
| sfdr_db | 55.51 |
| x_cm_mv | 1.05 |
| y_cm_mv | 1.27 |
