# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-24 00:11 UTC, corner ff_cold. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 110.83 | -67.81 | 68.02 | 15386 | 5.1 |
| search | 3 | 173.04 | -53.32 | 53.32 | 15384 | 4.0 |
| search | 0 | 103.48 | -57.06 | 57.06 | 15385 | 3.9 |
| search | 5 | 172.24 | -56.76 | 56.76 | 15385 | 3.7 |
| search | 2 | 150.51 | -54.08 | 54.09 | 15384 | 3.7 |
| search | 4 | 183.97 | -54.00 | 54.00 | 15385 | 3.8 |
| final | 4 | 191.78 | -52.38 | 52.40 | 15364 | 4.6 |

| figure | value |
|---|---|
| trim_code | 4 |
| measurements | 6 |
| untrimmed_error_db | -5.128 |
| search_amplitude_error_db | -0.726 |
| search_thd_db | -54.00 |
| amplitude_error_db | -0.365 |
| thd_db | -52.38 |
| sfdr_db | 52.40 |
| x_cm_mv | 0.41 |
| y_cm_mv | 0.58 |
