# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-24 00:10 UTC, corner tt. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 188.07 | -57.98 | 58.01 | 14746 | 4.8 |
| search | 3 | 87.91 | -62.49 | 62.56 | 14746 | 3.9 |
| search | 11 | 129.58 | -66.12 | 66.41 | 14746 | 3.8 |
| search | 6 | 155.93 | -58.73 | 58.75 | 14746 | 3.5 |
| search | 9 | 174.42 | -59.90 | 59.93 | 14746 | 3.6 |
| search | 7 | 179.14 | -57.68 | 57.70 | 14746 | 3.8 |
| final | 8 | 196.91 | -56.14 | 56.18 | 14707 | 4.4 |

| figure | value |
|---|---|
| trim_code | 8 |
| measurements | 6 |
| untrimmed_error_db | -0.534 |
| search_amplitude_error_db | -0.534 |
| search_thd_db | -57.98 |
| amplitude_error_db | -0.135 |
| thd_db | -56.14 |
| sfdr_db | 56.18 |
| x_cm_mv | 0.87 |
| y_cm_mv | 1.03 |
