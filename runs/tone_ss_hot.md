# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-23 07:32 UTC, corner ss_hot. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 95.75 | -67.96 | 68.45 | 13971 | 4.5 |
| search | 3 | 41.16 | -67.57 | 61.21 | 13971 | 4.1 |
| search | 11 | 169.95 | -65.83 | 65.94 | 13969 | 4.7 |
| search | 13 | 185.51 | -63.19 | 63.29 | 13969 | 5.4 |
| search | 14 | 166.67 | -64.60 | 64.84 | 13969 | 5.0 |
| search | 12 | 188.19 | -63.48 | 63.58 | 13969 | 4.2 |
| final | 12 | 196.96 | -60.89 | 60.91 | 13937 | 6.6 |

| figure | value |
|---|---|
| trim_code | 12 |
| measurements | 6 |
| untrimmed_error_db | -6.398 |
| search_amplitude_error_db | -0.529 |
| search_thd_db | -63.48 |
| amplitude_error_db | -0.133 |
| thd_db | -60.89 |
| sfdr_db | 60.91 |
| x_cm_mv | 1.40 |
| y_cm_mv | 1.63 |
