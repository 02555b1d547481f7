# tone

Made by `signoff sim signoff/locsine.toml tone --corner ss_hot,ss_cold,ff_cold -j 3 --out build/tone3` on 2026-12-22 19:34 UTC, corner ss_hot. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 112.59 | -67.68 | 67.94 | 13970 | 3.1 |
| search | 3 | 43.79 | -66.47 | 62.54 | 13969 | 2.7 |
| search | 11 | 185.34 | -65.07 | 65.18 | 13969 | 2.5 |
| search | 13 | 178.29 | -64.34 | 64.48 | 13970 | 2.5 |
| search | 10 | 163.95 | -67.50 | 67.65 | 13972 | 2.5 |
| search | 12 | 190.34 | -64.16 | 64.22 | 13969 | 2.5 |
| final | 12 | 199.37 | -61.43 | 61.53 | 13937 | 3.1 |

| figure | value |
|---|---|
| trim_code | 12 |
| measurements | 6 |
| untrimmed_error_db | -4.991 |
| search_amplitude_error_db | -0.430 |
| search_thd_db | -64.16 |
| amplitude_error_db | -0.027 |
| thd_db | -61.43 |
| sfdr_db | 61.53 |
| x_cm_mv | -4.47 |
| y_cm_mv | 0.25 |
