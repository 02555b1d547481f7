# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-23 07:34 UTC, corner tt. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 188.35 | -57.72 | 57.75 | 14751 | 4.8 |
| search | 3 | 87.23 | -62.53 | 62.60 | 14751 | 4.4 |
| search | 11 | 130.26 | -66.28 | 66.58 | 14751 | 5.2 |
| search | 6 | 154.99 | -58.76 | 58.78 | 14751 | 5.7 |
| search | 9 | 175.36 | -59.64 | 59.67 | 14751 | 4.8 |
| search | 7 | 178.56 | -57.59 | 57.61 | 14751 | 5.0 |
| final | 8 | 196.95 | -55.92 | 55.93 | 14707 | 6.4 |

| figure | value |
|---|---|
| trim_code | 8 |
| measurements | 6 |
| untrimmed_error_db | -0.521 |
| search_amplitude_error_db | -0.521 |
| search_thd_db | -57.72 |
| amplitude_error_db | -0.134 |
| thd_db | -55.92 |
| sfdr_db | 55.93 |
| x_cm_mv | 0.86 |
| y_cm_mv | 1.03 |
