# Step-error Monte Carlo on the model

Made by `python3 benches/montecarlo.py --samples 1000 --corners tt,ss_hot,ss_cold,ff_cold` from 2026-12-22 21:45 UTC. The steps bench's mismatch run was
`signoff sim signoff/locsine.toml steps --corner tt,ss_hot,ss_cold,ff_cold --out build/montecarlo/steps -j 2` from 2026-12-22 21:45 UTC. signoff sim noted: Schematic of locsine_bias, locsine_gm, locsine_fold, locsine_cmfb.

The model runs at each corner's model code, the code of its amplitude peak, with the nine held currents of the time-variant transconductor drawn from that corner's mismatch samples of the steps bench. Each state's deviation from the mean of the samples gives a 9 x 9 covariance, and 1,000 sets of deviations are drawn from a multivariate normal with that covariance (numpy default_rng, seed 1). Each step of the period takes its state's deviation, added to the clocked step currents of the model bench's parameters (build/model/spec/model/CORNER/model_parameters.json, which make model writes), and the code is not searched again for each sample. Nominal is the model on the parameters alone. The percentiles of 0.13% and 99.87% are the 3 sigma points of a normal distribution.

| corner | mismatch samples | seeds | netlist in signoff's values | parameters written |
|---|---:|---|---|---|
| tt | 30 | 1 to 30 | schematic | 2026-12-22 21:35 UTC |
| ss_hot | 30 | 1 to 30 | schematic | 2026-12-22 21:35 UTC |
| ss_cold | 30 | 1 to 30 | schematic | 2026-12-22 21:37 UTC |
| ff_cold | 30 | 1 to 30 | schematic | 2026-12-22 21:35 UTC |

## tt

The model code is 7. The model bench's transient of the whole circuit at this code gave a THD of -54.42 dBc, -1.02 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 455 to 461 nA, and the full-level current varies by 0.68% (0.059 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.011 | -0.016 | 0.066 | 0.236 | -0.196 | 0.170 |
| THD (dBc) | -53.40 | -53.35 | 0.15 | -52.71 | -53.71 | -52.78 |
| SFDR (dB) | 53.41 | 53.42 | 0.13 | 52.94 | 53.06 | 53.77 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 7, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ss_hot

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -61.80 dBc, +0.33 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 457 to 460 nA, and the full-level current varies by 0.50% (0.044 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.407 | -0.409 | 0.041 | -0.527 | -0.521 | -0.292 |
| THD (dBc) | -62.13 | -62.05 | 0.13 | -61.05 | -62.24 | -61.28 |
| SFDR (dB) | 62.32 | 62.32 | 0.05 | 62.11 | 62.17 | 62.47 |

986 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 986 meet both.

## ss_cold

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -55.95 dBc, -0.68 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 409 to 415 nA, and the full-level current varies by 0.78% (0.067 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.035 | -0.039 | 0.072 | -0.245 | -0.233 | 0.163 |
| THD (dBc) | -55.27 | -55.23 | 0.14 | -54.66 | -55.59 | -54.68 |
| SFDR (dB) | 55.33 | 55.33 | 0.13 | 54.83 | 54.96 | 55.67 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ff_cold

The model code is 3. The model bench's transient of the whole circuit at this code gave a THD of -49.91 dBc, -1.46 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 477 to 484 nA, and the full-level current varies by 0.76% (0.066 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.441 | -0.446 | 0.072 | -0.657 | -0.644 | -0.246 |
| THD (dBc) | -48.45 | -48.40 | 0.18 | -47.55 | -48.85 | -47.72 |
| SFDR (dB) | 48.46 | 48.47 | 0.16 | 47.88 | 48.02 | 48.93 |

763 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 3, 0 have an SFDR of 50 dB or more, and 0 meet both.

## Left out

The draws hold the step currents of the time-variant transconductor, with the offset that the fold stage, the returns and the other units add on its node. The mismatch of the units as parts of the biquad (their gm, and with it f0, Q and gain, and their cubic terms), of the integrating capacitors and of the buffer is not drawn, and neither is noise, so every sample keeps the corner's nominal filter and buffer.

The levels are scaled by the nominal full-level current, so a gain error of the held currents reaches the amplitude, and an offset common to every state moves only the output's dc level.
