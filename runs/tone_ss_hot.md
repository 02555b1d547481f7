# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-24 00:09 UTC, corner ss_hot. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 95.53 | -67.86 | 68.35 | 13970 | 4.4 |
| search | 3 | 41.09 | -67.80 | 61.14 | 13970 | 3.8 |
| search | 11 | 169.86 | -65.87 | 65.98 | 13970 | 3.6 |
| search | 13 | 186.51 | -63.29 | 63.40 | 13971 | 3.6 |
| search | 14 | 168.03 | -64.61 | 64.84 | 13970 | 3.5 |
| search | 12 | 188.57 | -63.60 | 63.71 | 13970 | 3.5 |
| final | 12 | 197.60 | -61.09 | 61.12 | 13937 | 4.7 |

| figure | value |
|---|---|
| trim_code | 12 |
| measurements | 6 |
| untrimmed_error_db | -6.418 |
| search_amplitude_error_db | -0.511 |
| search_thd_db | -63.60 |
| amplitude_error_db | -0.105 |
| thd_db | -61.09 |
| sfdr_db | 61.12 |
| x_cm_mv | 1.35 |
| y_cm_mv | 1.59 |
