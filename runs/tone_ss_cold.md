# tone

Made by `signoff sim signoff/locsine.toml tone --corner ss_hot,ss_cold,ff_cold -j 3 --out build/tone3` on 2026-12-22 19:35 UTC, corner ss_cold. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 130.02 | -61.02 | 61.05 | 14220 | 3.0 |
| search | 3 | 49.68 | -63.40 | 63.56 | 14220 | 2.8 |
| search | 11 | 191.33 | -57.75 | 57.78 | 14220 | 2.6 |
| search | 13 | 158.10 | -61.52 | 61.60 | 14220 | 2.7 |
| search | 10 | 180.05 | -58.50 | 58.53 | 14220 | 2.6 |
| search | 12 | 180.43 | -58.95 | 58.98 | 14220 | 2.5 |
| final | 11 | 201.92 | -55.95 | 55.98 | 14202 | 3.3 |

| figure | value |
|---|---|
| trim_code | 11 |
| measurements | 6 |
| untrimmed_error_db | -3.740 |
| search_amplitude_error_db | -0.385 |
| search_thd_db | -57.75 |
| amplitude_error_db | 0.083 |
| thd_db | -55.95 |
| sfdr_db | 55.98 |
| x_cm_mv | -5.17 |
| y_cm_mv | 3.68 |
