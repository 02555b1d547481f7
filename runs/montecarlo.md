# Step-error Monte Carlo on the model

Made by `python3 benches/montecarlo.py --samples 1000 --corners tt,ss_hot,ss_cold,ff_cold` from 2026-12-23 09:42 UTC. The steps bench's mismatch run was
`signoff sim signoff/locsine.toml steps --corner tt,ss_hot,ss_cold,ff_cold --out build/montecarlo/steps -j 2` from 2026-12-23 09:42 UTC. signoff sim noted: Schematic of locsine_bias, locsine_gm, locsine_fold, locsine_cmfb.

The model runs at each corner's model code, the code of its amplitude peak, with the nine held currents of the time-variant transconductor drawn from that corner's mismatch samples of the steps bench. Each state's deviation from the mean of the samples gives a 9 x 9 covariance, and 1,000 sets of deviations are drawn from a multivariate normal with that covariance (numpy default_rng, seed 1). Each step of the period takes its state's deviation, added to the clocked step currents of the model bench's parameters (build/model/spec/model/CORNER/model_parameters.json, which make model writes), and the code is not searched again for each sample. Nominal is the model on the parameters alone. The percentiles of 0.13% and 99.87% are the 3 sigma points of a normal distribution.

| corner | mismatch samples | seeds | netlist in signoff's values | parameters written |
|---|---:|---|---|---|
| tt | 30 | 1 to 30 | schematic | 2026-12-23 07:30 UTC |
| ss_hot | 30 | 1 to 30 | schematic | 2026-12-23 07:31 UTC |
| ss_cold | 30 | 1 to 30 | schematic | 2026-12-23 07:34 UTC |
| ff_cold | 30 | 1 to 30 | schematic | 2026-12-23 07:30 UTC |

## tt

The model code is 8. The model bench's transient of the whole circuit at this code gave a THD of -55.92 dBc, -1.44 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 329 to 342 nA, and the full-level current varies by 0.69% (0.059 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.026 | -0.023 | 0.069 | -0.307 | -0.244 | 0.171 |
| THD (dBc) | -54.48 | -54.45 | 0.13 | -53.96 | -54.83 | -54.01 |
| SFDR (dB) | 54.50 | 54.49 | 0.13 | 54.11 | 54.12 | 54.90 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 8, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ss_hot

The model code is 12. The model bench's transient of the whole circuit at this code gave a THD of -60.89 dBc, -0.32 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 319 to 332 nA, and the full-level current varies by 0.50% (0.044 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.272 | -0.271 | 0.041 | -0.441 | -0.407 | -0.149 |
| THD (dBc) | -60.57 | -60.55 | 0.05 | -60.35 | -60.72 | -60.37 |
| SFDR (dB) | 60.68 | 60.68 | 0.06 | 60.50 | 60.50 | 60.86 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 12, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ss_cold

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -55.42 dBc, -0.49 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 302 to 315 nA, and the full-level current varies by 0.77% (0.067 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.115 | -0.112 | 0.066 | -0.385 | -0.323 | 0.072 |
| THD (dBc) | -54.93 | -54.91 | 0.13 | -54.49 | -55.27 | -54.52 |
| SFDR (dB) | 54.97 | 54.96 | 0.13 | 54.60 | 54.61 | 55.36 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ff_cold

The model code is 4. The model bench's transient of the whole circuit at this code gave a THD of -51.82 dBc, -2.41 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 360 to 373 nA, and the full-level current varies by 0.78% (0.067 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.072 | -0.068 | 0.082 | -0.412 | -0.331 | 0.156 |
| THD (dBc) | -49.41 | -49.36 | 0.19 | -48.66 | -49.89 | -48.73 |
| SFDR (dB) | 49.41 | 49.40 | 0.18 | 48.91 | 48.91 | 49.97 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 4, 1 have an SFDR of 50 dB or more, and 1 meet both.

## Left out

The draws hold the step currents of the time-variant transconductor, with the offset that the fold stage, the returns and the other units add on its node. The mismatch of the units as parts of the biquad (their gm, and with it f0, Q and gain, and their cubic terms), of the integrating capacitors and of the buffer is not drawn, and neither is noise, so every sample keeps the corner's nominal filter and buffer.

The levels are scaled by the nominal full-level current, so a gain error of the held currents reaches the amplitude, and an offset common to every state moves only the output's dc level.
