# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-23 07:36 UTC, corner ff_cold. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 113.81 | -68.05 | 68.26 | 15385 | 4.8 |
| search | 3 | 170.25 | -53.18 | 53.18 | 15385 | 4.7 |
| search | 0 | 99.63 | -57.45 | 57.46 | 15385 | 5.5 |
| search | 5 | 178.44 | -55.60 | 55.61 | 15385 | 6.3 |
| search | 6 | 154.02 | -59.65 | 59.67 | 15385 | 4.6 |
| search | 4 | 185.44 | -53.24 | 53.25 | 15385 | 5.3 |
| final | 4 | 192.85 | -51.82 | 51.83 | 15371 | 7.0 |

| figure | value |
|---|---|
| trim_code | 4 |
| measurements | 6 |
| untrimmed_error_db | -4.897 |
| search_amplitude_error_db | -0.657 |
| search_thd_db | -53.24 |
| amplitude_error_db | -0.316 |
| thd_db | -51.82 |
| sfdr_db | 51.83 |
| x_cm_mv | 0.36 |
| y_cm_mv | 0.57 |
