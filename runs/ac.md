# ac

Made by `python3 benches/blocks.py ac` (make ac) on 2026-12-22 03:30 UTC.

f0 (MHz) and Q of the biquad at node y for every code, schematic, sequencer outputs held at
level 4, reference pair 54.7 mV, vcm 0.40 V. Q is the peak over the response at 1 MHz.

| code | tt f0 | tt Q | ss_hot f0 | ss_hot Q | ss_cold f0 | ss_cold Q | ff_cold f0 | ff_cold Q |
|---|---|---|---|---|---|---|---|---|
| 0 | 14.98 | 4.330 | 12.65 | 4.222 | 13.11 | 4.153 | 17.50 | 4.556 |
| 1 | 15.74 | 4.425 | 13.30 | 4.299 | 13.77 | 4.232 | 18.39 | 4.679 |
| 2 | 16.49 | 4.517 | 13.93 | 4.372 | 14.41 | 4.307 | 19.26 | 4.800 |
| 3 | 17.23 | 4.607 | 14.57 | 4.442 | 15.06 | 4.379 | 20.14 | 4.920 |
| 4 | 17.98 | 4.694 | 15.20 | 4.509 | 15.70 | 4.449 | 21.01 | 5.039 |
| 5 | 18.72 | 4.779 | 15.83 | 4.573 | 16.35 | 4.517 | 21.88 | 5.157 |
| 6 | 19.46 | 4.862 | 16.46 | 4.634 | 16.99 | 4.582 | 22.75 | 5.273 |
| 7 | 20.22 | 4.943 | 17.10 | 4.692 | 17.64 | 4.646 | 23.63 | 5.390 |
| 8 | 20.98 | 5.021 | 17.75 | 4.748 | 18.31 | 4.709 | 24.53 | 5.506 |
| 9 | 21.75 | 5.097 | 18.40 | 4.801 | 18.98 | 4.769 | 25.43 | 5.619 |
| 10 | 22.52 | 5.169 | 19.06 | 4.851 | 19.66 | 4.827 | 26.33 | 5.729 |
| 11 | 23.32 | 5.239 | 19.74 | 4.900 | 20.35 | 4.883 | 27.26 | 5.837 |
| 12 | 24.13 | 5.304 | 20.43 | 4.957 | 21.06 | 4.937 | 28.21 | 5.942 |
| 13 | 24.96 | 5.365 | 21.13 | 5.055 | 21.79 | 4.988 | 29.19 | 6.041 |
| 14 | 25.82 | 5.420 | 21.77 | 5.339 | 22.55 | 5.035 | 30.19 | 6.132 |
| 15 | 26.71 | 5.474 | 22.19 | 6.128 | 23.34 | 5.077 | 31.23 | 6.217 |

The trimmed code is the amplitude peak at 20 MHz at the buffer output, as the trim search
finds it. Tone gain is the 20 MHz output over the reference pair's differential voltage; the
buffer gain is the output over node y. Integrator gain is Gm over the node's loss conductance
at 1 kHz (gmc over y's, gmd over x's less the damping units). Common mode is each node pair's
operating point against vcm.

| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain | gain x | gain y | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | yes | 20.22 | 4.943 | -1.1 | 1.793 | 0.957 | 427 | 276 | -7.0 | -1.4 |
| ss_hot | 11 | yes | 19.74 | 4.900 | -2.0 | 1.775 | 0.948 | 305 | 210 | -6.3 | -1.2 |
| ss_cold | 11 | yes | 20.35 | 4.883 | -2.3 | 1.750 | 0.948 | 671 | 339 | -5.2 | +3.2 |
| ff_cold | 3 | yes | 20.14 | 4.920 | -1.6 | 1.766 | 0.961 | 401 | 278 | -7.5 | -2.6 |
