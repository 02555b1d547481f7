# tone

Made by `signoff sim signoff/locsine.toml tone --corner tt,ss_hot,ss_cold,ff_cold -j 4` on 2026-12-23 07:33 UTC, corner ss_cold. The search runs on the
schematic core, the chosen code on the configured core (extracted where the configuration draws it).

| run | code | mVpp | THD (dBc) | SFDR (dB) | time points | CPU minutes |
|---|---|---|---|---|---|---|
| search | 8 | 117.30 | -62.35 | 62.39 | 14220 | 4.8 |
| search | 3 | 48.21 | -64.42 | 61.18 | 14220 | 4.4 |
| search | 11 | 191.18 | -56.82 | 56.85 | 14220 | 5.2 |
| search | 13 | 166.90 | -59.18 | 59.24 | 14220 | 5.4 |
| search | 10 | 170.14 | -58.81 | 58.83 | 14220 | 4.8 |
| search | 12 | 189.93 | -56.91 | 56.94 | 14220 | 4.7 |
| final | 11 | 200.77 | -55.42 | 55.45 | 14202 | 6.4 |

| figure | value |
|---|---|
| trim_code | 11 |
| measurements | 6 |
| untrimmed_error_db | -4.635 |
| search_amplitude_error_db | -0.392 |
| search_thd_db | -56.82 |
| amplitude_error_db | 0.033 |
| thd_db | -55.42 |
| sfdr_db | 55.45 |
| x_cm_mv | 1.06 |
| y_cm_mv | 1.28 |
