# Step-error Monte Carlo on the model

Made by `python3 benches/montecarlo.py --samples 1000 --corners tt,ss_hot,ss_cold,ff_cold` from 2026-12-24 01:26 UTC. The steps bench's mismatch run was
`signoff sim signoff/locsine.toml steps --corner tt,ss_hot,ss_cold,ff_cold --out build/montecarlo/steps -j 2` from 2026-12-24 01:26 UTC. signoff sim noted: Schematic of locsine_bias, locsine_gm, locsine_fold, locsine_cmfb.

The model runs at each corner's model code, the code of its amplitude peak, with the nine held currents of the time-variant transconductor drawn from that corner's mismatch samples of the steps bench. Each state's deviation from the mean of the samples gives a 9 x 9 covariance, and 1,000 sets of deviations are drawn from a multivariate normal with that covariance (numpy default_rng, seed 1). Each step of the period takes its state's deviation, added to the clocked step currents of the model bench's parameters (build/model/spec/model/CORNER/model_parameters.json, which make model writes), and the code is not searched again for each sample. Nominal is the model on the parameters alone. The percentiles of 0.13% and 99.87% are the 3 sigma points of a normal distribution.

| corner | mismatch samples | seeds | netlist in signoff's values | parameters written |
|---|---:|---|---|---|
| tt | 30 | 1 to 30 | schematic | 2026-12-24 01:12 UTC |
| ss_hot | 30 | 1 to 30 | schematic | 2026-12-24 01:11 UTC |
| ss_cold | 30 | 1 to 30 | schematic | 2026-12-24 01:14 UTC |
| ff_cold | 30 | 1 to 30 | schematic | 2026-12-24 01:09 UTC |

## tt

The model code is 7. The model bench's transient of the whole circuit at this code gave a THD of -56.52 dBc, -2.01 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 416 to 449 nA, and the full-level current varies by 0.68% (0.059 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.643 | -0.646 | 0.061 | -0.855 | -0.845 | -0.438 |
| THD (dBc) | -54.51 | -54.47 | 0.14 | -53.85 | -54.85 | -53.93 |
| SFDR (dB) | 54.52 | 54.52 | 0.13 | 54.02 | 54.10 | 54.94 |

7 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 7, 1,000 have an SFDR of 50 dB or more, and 7 meet both.

## ss_hot

The model code is 12. The model bench's transient of the whole circuit at this code gave a THD of -61.09 dBc, -0.37 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 422 to 444 nA, and the full-level current varies by 0.50% (0.044 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.249 | -0.250 | 0.041 | -0.389 | -0.383 | -0.108 |
| THD (dBc) | -60.72 | -60.70 | 0.08 | -60.35 | -60.87 | -60.38 |
| SFDR (dB) | 60.79 | 60.79 | 0.06 | 60.54 | 60.58 | 60.99 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 12, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ss_cold

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -55.48 dBc, -0.52 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 376 to 411 nA, and the full-level current varies by 0.76% (0.066 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.091 | -0.094 | 0.067 | -0.320 | -0.310 | 0.134 |
| THD (dBc) | -54.96 | -54.94 | 0.14 | -54.38 | -55.31 | -54.41 |
| SFDR (dB) | 54.98 | 54.98 | 0.13 | 54.45 | 54.53 | 55.41 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ff_cold

The model code is 3. The model bench's transient of the whole circuit at this code gave a THD of -52.42 dBc, -2.64 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 432 to 473 nA, and the full-level current varies by 0.76% (0.066 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.947 | -0.950 | 0.071 | -1.198 | -1.185 | -0.712 |
| THD (dBc) | -49.78 | -49.73 | 0.18 | -48.96 | -50.18 | -49.06 |
| SFDR (dB) | 49.79 | 49.80 | 0.16 | 49.18 | 49.27 | 50.32 |

0 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 3, 103 have an SFDR of 50 dB or more, and 0 meet both.

## Left out

The draws hold the step currents of the time-variant transconductor, with the offset that the fold stage, the returns and the other units add on its node. The mismatch of the units as parts of the biquad (their gm, and with it f0, Q and gain, and their cubic terms), of the integrating capacitors and of the buffer is not drawn, and neither is noise, so every sample keeps the corner's nominal filter and buffer.

The levels are scaled by the nominal full-level current, so a gain error of the held currents reaches the amplitude, and an offset common to every state moves only the output's dc level.
