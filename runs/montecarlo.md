# Step-error Monte Carlo on the model

Made by `python3 benches/montecarlo.py --samples 1000 --corners tt,ss_hot,ss_cold,ff_cold` from 2026-12-22 20:58 UTC. The steps bench's mismatch run was
`signoff sim signoff/locsine.toml steps --corner tt,ss_hot,ss_cold,ff_cold --out build/montecarlo/steps -j 2` from 2026-12-22 20:58 UTC. signoff sim noted: Schematic of locsine_bias, locsine_gm, locsine_fold, locsine_cmfb.

The model runs at each corner's model code, the code of its amplitude peak, with the nine held currents of the time-variant transconductor drawn from that corner's mismatch samples of the steps bench. Each state's deviation from the mean of the samples gives a 9 x 9 covariance, and 1,000 sets of deviations are drawn from a multivariate normal with that covariance (numpy default_rng, seed 1). Each step of the period takes its state's deviation, added to the clocked step currents of the model bench's parameters (build/model/spec/model/CORNER/model_parameters.json, which make model writes), and the code is not searched again for each sample. Nominal is the model on the parameters alone. The percentiles of 0.13% and 99.87% are the 3 sigma points of a normal distribution.

| corner | mismatch samples | seeds | netlist in signoff's values | parameters written |
|---|---:|---|---|---|
| tt | 30 | 1 to 30 | schematic | 2026-12-22 20:44 UTC |
| ss_hot | 30 | 1 to 30 | schematic | 2026-12-22 20:44 UTC |
| ss_cold | 30 | 1 to 30 | schematic | 2026-12-22 20:45 UTC |
| ff_cold | 30 | 1 to 30 | schematic | 2026-12-22 20:43 UTC |

## tt

The model code is 7. The model bench's transient of the whole circuit at this code gave a THD of -54.42 dBc, -1.17 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 455 to 461 nA, and the full-level current varies by 0.68% (0.059 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | 0.006 | 0.002 | 0.067 | 0.256 | -0.180 | 0.190 |
| THD (dBc) | -53.25 | -53.20 | 0.15 | -52.57 | -53.56 | -52.62 |
| SFDR (dB) | 53.26 | 53.27 | 0.13 | 52.77 | 52.89 | 53.63 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 7, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ss_hot

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -61.80 dBc, +0.09 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 457 to 460 nA, and the full-level current varies by 0.50% (0.044 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.399 | -0.402 | 0.041 | -0.520 | -0.514 | -0.285 |
| THD (dBc) | -61.89 | -61.81 | 0.13 | -60.85 | -62.00 | -61.08 |
| SFDR (dB) | 62.05 | 62.05 | 0.06 | 61.83 | 61.89 | 62.21 |

993 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 993 meet both.

## ss_cold

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -55.95 dBc, -1.49 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 409 to 415 nA, and the full-level current varies by 0.78% (0.067 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | 0.032 | 0.028 | 0.075 | 0.317 | -0.175 | 0.241 |
| THD (dBc) | -54.46 | -54.44 | 0.17 | -53.75 | -54.86 | -53.83 |
| SFDR (dB) | 54.55 | 54.55 | 0.16 | 53.93 | 54.09 | 54.97 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ff_cold

The model code is 3. The model bench's transient of the whole circuit at this code gave a THD of -49.91 dBc, -1.50 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 477 to 484 nA, and the full-level current varies by 0.76% (0.066 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.432 | -0.437 | 0.072 | -0.649 | -0.636 | -0.236 |
| THD (dBc) | -48.41 | -48.36 | 0.19 | -47.52 | -48.81 | -47.67 |
| SFDR (dB) | 48.41 | 48.43 | 0.16 | 47.83 | 47.97 | 48.89 |

798 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 3, 0 have an SFDR of 50 dB or more, and 0 meet both.

## Left out

The draws hold the step currents of the time-variant transconductor, with the offset that the fold stage, the returns and the other units add on its node. The mismatch of the units as parts of the biquad (their gm, and with it f0, Q and gain, and their cubic terms), of the integrating capacitors and of the buffer is not drawn, and neither is noise, so every sample keeps the corner's nominal filter and buffer.

The levels are scaled by the nominal full-level current, so a gain error of the held currents reaches the amplitude, and an offset common to every state moves only the output's dc level.
