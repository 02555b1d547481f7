# tone

Made by `signoff sim signoff/locsine.toml tone --corner ss_hot,ss_cold,ff_cold -j 3 --out build/tone3` on 2026-12-22 19:35 UTC, corner ff_cold. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 106.13 | -71.06 | 71.94 | 15397 | 3.1 |
| search | 3 | 184.99 | -50.95 | 50.95 | 15395 | 3.0 |
| search | 0 | 99.38 | -55.58 | 55.59 | 15386 | 2.6 |
| search | 5 | 167.52 | -57.29 | 57.30 | 15397 | 2.8 |
| search | 2 | 157.80 | -51.78 | 51.79 | 15386 | 2.6 |
| search | 4 | 192.14 | -52.49 | 52.50 | 15420 | 2.8 |
| final | 4 | 201.41 | -50.82 | 50.83 | 15364 | 3.2 |

| figure | value |
|---|---|
| trim_code | 4 |
| measurements | 6 |
| untrimmed_error_db | -5.504 |
| search_amplitude_error_db | -0.348 |
| search_thd_db | -52.49 |
| amplitude_error_db | 0.061 |
| thd_db | -50.82 |
| sfdr_db | 50.83 |
| x_cm_mv | -7.88 |
| y_cm_mv | -2.64 |
