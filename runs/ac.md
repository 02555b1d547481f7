# ac

Made by `python3 benches/blocks.py ac` (make ac) on 2026-12-22 07:03 UTC.

f0 (MHz) and Q of the biquad at node y for every code, schematic, sequencer outputs held at
level 4, reference pair 53.6 mV, vcm 0.40 V. Q is the peak over the response at 1 MHz.

| code | tt f0 | tt Q | ss_hot f0 | ss_hot Q | ss_cold f0 | ss_cold Q | ff_cold f0 | ff_cold Q |
|---|---|---|---|---|---|---|---|---|
| 0 | 14.97 | 4.237 | 12.65 | 4.146 | 13.10 | 4.077 | 17.49 | 4.438 |
| 1 | 15.73 | 4.323 | 13.29 | 4.217 | 13.76 | 4.148 | 18.38 | 4.549 |
| 2 | 16.48 | 4.406 | 13.92 | 4.283 | 14.40 | 4.215 | 19.25 | 4.657 |
| 3 | 17.22 | 4.486 | 14.56 | 4.346 | 15.05 | 4.280 | 20.13 | 4.764 |
| 4 | 17.97 | 4.564 | 15.19 | 4.406 | 15.69 | 4.343 | 21.00 | 4.868 |
| 5 | 18.71 | 4.639 | 15.82 | 4.463 | 16.34 | 4.403 | 21.87 | 4.971 |
| 6 | 19.45 | 4.711 | 16.45 | 4.517 | 16.98 | 4.460 | 22.74 | 5.072 |
| 7 | 20.20 | 4.781 | 17.09 | 4.567 | 17.63 | 4.516 | 23.62 | 5.172 |
| 8 | 20.97 | 4.849 | 17.74 | 4.616 | 18.30 | 4.570 | 24.51 | 5.270 |
| 9 | 21.73 | 4.913 | 18.39 | 4.662 | 18.97 | 4.621 | 25.41 | 5.366 |
| 10 | 22.51 | 4.975 | 19.05 | 4.704 | 19.64 | 4.670 | 26.32 | 5.459 |
| 11 | 23.31 | 5.032 | 19.72 | 4.746 | 20.33 | 4.717 | 27.25 | 5.549 |
| 12 | 24.11 | 5.087 | 20.41 | 4.795 | 21.04 | 4.761 | 28.20 | 5.635 |
| 13 | 24.94 | 5.137 | 21.11 | 4.883 | 21.77 | 4.802 | 29.17 | 5.716 |
| 14 | 25.80 | 5.182 | 21.75 | 5.145 | 22.53 | 4.840 | 30.17 | 5.790 |
| 15 | 26.68 | 5.226 | 22.18 | 5.880 | 23.32 | 4.872 | 31.22 | 5.858 |

The trimmed code is the amplitude peak at 20 MHz at the buffer output, as the trim search
finds it. Tone gain is the 20 MHz output over the reference pair's differential voltage; the
buffer gain is the output over node y. Integrator gain is Gm over the node's loss conductance
at 1 kHz (gmc over y's, gmd over x's less the damping units). Common mode is each node pair's
operating point against vcm.

| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain | gain x | gain y | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | yes | 20.20 | 4.781 | -4.4 | 1.737 | 0.957 | 427 | 276 | -7.0 | -1.4 |
| ss_hot | 12 | yes | 20.41 | 4.795 | -4.1 | 1.721 | 0.948 | 323 | 214 | -4.7 | -0.1 |
| ss_cold | 11 | yes | 20.33 | 4.717 | -5.7 | 1.695 | 0.948 | 671 | 339 | -5.2 | +3.2 |
| ff_cold | 3 | yes | 20.13 | 4.764 | -4.7 | 1.714 | 0.961 | 401 | 278 | -7.5 | -2.6 |
