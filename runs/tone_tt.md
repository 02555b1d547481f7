# tone

Made by `make tone CORNER=tt` on 2026-12-22 14:32 UTC, corner tt. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 187.15 | -58.00 | 58.01 | 14752 | 2.4 |
| search | 3 | 94.19 | -60.42 | 60.47 | 14753 | 2.4 |
| search | 11 | 123.54 | -68.19 | 68.87 | 14751 | 2.7 |
| search | 6 | 173.31 | -56.42 | 56.43 | 14752 | 2.9 |
| search | 9 | 164.23 | -61.42 | 61.48 | 14752 | 3.0 |
| search | 7 | 192.02 | -56.13 | 56.14 | 14752 | 2.7 |
| final | 7 | 200.91 | -54.42 | 54.42 | 14707 | 3.4 |

| figure | value |
|---|---|
| trim_code | 7 |
| measurements | 6 |
| untrimmed_error_db | -0.577 |
| search_amplitude_error_db | -0.354 |
| search_thd_db | -56.13 |
| amplitude_error_db | 0.039 |
| thd_db | -54.42 |
| sfdr_db | 54.42 |
| x_cm_mv | -7.20 |
| y_cm_mv | -1.39 |
