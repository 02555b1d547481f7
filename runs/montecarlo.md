# Step-error Monte Carlo on the model

Made by `python3 benches/montecarlo.py --samples 1000 --corners tt,ss_hot` from 2026-12-22 20:40 UTC. The steps bench's mismatch run was
`signoff sim signoff/locsine.toml steps --corner tt,ss_hot --out build/montecarlo/steps -j 2` from 2026-12-22 20:40 UTC. signoff sim noted: Schematic of locsine_bias, locsine_gm, locsine_fold, locsine_cmfb.

The model runs at each corner's model code, the code of its amplitude peak, with the nine held currents of the time-variant transconductor drawn from that corner's mismatch samples of the steps bench. Each state's deviation from the mean of the samples gives a 9 x 9 covariance, and 1,000 sets of deviations are drawn from a multivariate normal with that covariance (numpy default_rng, seed 1). They are added to the held currents of the model bench's parameters (build/model/spec/model/CORNER/model_parameters.json, which make model writes), and the code is not searched again for each sample. Nominal is the model on the parameters alone. The percentiles of 0.13% and 99.87% are the 3 sigma points of a normal distribution.

| corner | mismatch samples | seeds | netlist in signoff's values | parameters written |
|---|---:|---|---|---|
| tt | 30 | 1 to 30 | schematic | 2026-12-22 20:02 UTC |
| ss_hot | 30 | 1 to 30 | schematic | 2026-12-22 20:07 UTC |

## tt

The model code is 7. The model bench's transient of the whole circuit at this code gave a THD of -54.42 dBc, +0.74 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 455 to 461 nA, and the full-level current varies by 0.68% (0.059 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.030 | -0.030 | 0.004 | -0.039 | -0.039 | -0.019 |
| THD (dBc) | -55.16 | -55.09 | 0.10 | -54.22 | -55.18 | -54.39 |
| SFDR (dB) | 55.17 | 55.17 | 0.01 | 55.14 | 55.15 | 55.19 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 7, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## ss_hot

The model code is 11. The model bench's transient of the whole circuit at this code gave a THD of -61.80 dBc, +6.75 dB from the nominal model. The held currents of the 30 mismatch samples have a sigma of 457 to 460 nA, and the full-level current varies by 0.50% (0.044 dB) sigma.

| figure | nominal | mean | sigma | worst | 0.13% | 99.87% |
|---|---:|---:|---:|---:|---:|---:|
| amplitude (dB against 200 mVpp) | -0.351 | -0.351 | 0.003 | -0.358 | -0.358 | -0.342 |
| THD (dBc) | -68.55 | -68.12 | 0.55 | -64.43 | -68.65 | -64.97 |
| SFDR (dB) | 68.72 | 68.72 | 0.11 | 66.54 | 67.47 | 68.87 |

1,000 of 1,000 samples are inside the amplitude row (-0.5 to +0.5 dB) at code 11, 1,000 have an SFDR of 50 dB or more, and 1,000 meet both.

## Left out

The draws hold the step currents of the time-variant transconductor, with the offset that the fold stage, the returns and the other units add on its node. The mismatch of the units as parts of the biquad (their gm, and with it f0, Q and gain, and their cubic terms), of the integrating capacitors and of the buffer is not drawn, and neither is noise, so every sample keeps the corner's nominal filter and buffer.

The model scales the levels by the full-level current, half of held 4 less held -4, so a common gain error of the held currents reaches neither the levels nor the amplitude. The amplitude spread here comes from the shape of the steps and their offset alone, and the full-level sigma above is left out of it.
