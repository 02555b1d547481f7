# sweep

Made by `make sweep` on 2026-12-22 21:45 UTC. The parameters are read from build/model, where `make
model` runs the model bench at each corner (`signoff sim signoff/locsine.toml model --corner
tt,ss_hot,ss_cold,ff_cold --out build/model`). The transistor points use the models (header.spice)
and cells (cells.spice, extracted core included) of the same runs, so both describe the same
circuit.

The model curve is at each corner's model code, with the reference pair scaled by each target over
the model's tone at the benches' pair. The clocked step currents are scaled with it, so the
time-variant transconductor's own compression at other references is not in the model figures, and
neither is the change of the fold stages' pole and cubic with the signal beyond the fitted range.
The unit cubic is fitted over 150 mV of differential input, and integrator swings beyond it (tones
above about 250 mVpp) are extrapolated.

The transistor points are whole-circuit transients of the tone bench at the model code and at the
references of the 50, 200 and 400 mVpp targets, measured over 4 periods from 650 ns. The pair is set
by a second `.param vref` after benches/reference.inc, because ngspice keeps the last definition of
a name, and the start-up solution in each run's log shows it across vrefp and vrefn. The other
targets have no transient. Up to 3 transients ran at once on one ngspice thread each, and their
minutes are wall time. The largest spur is the highest bin of the record other than dc and the tone,
harmonics included.

## Parameters

| corner | model code | core | parameters written | model tone at the benches' pair (mVpp) |
|---|---:|---|---|---:|
| tt | 7 | extracted | 2026-12-22 21:35 UTC | 199.74 |
| ss_hot | 11 | extracted | 2026-12-22 21:35 UTC | 190.85 |
| ss_cold | 11 | extracted | 2026-12-22 21:37 UTC | 199.21 |
| ff_cold | 3 | extracted | 2026-12-22 21:35 UTC | 190.11 |

## Results

| corner | code | target (mVpp) | reference (mV) | model tone (mVpp) | model THD (dBc) | model SFDR (dB) | model SINAD (dB) | transistor tone (mVpp) | transistor THD (dBc) | transistor SFDR (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 7 | 25 | 6.709 | 23.93 | -70.92 | 72.31 | 26.24 |  |  |  |
| tt | 7 | 50 | 13.418 | 47.98 | -69.11 | 69.97 | 32.28 | 49.55 | -66.35 | 69.00 |
| tt | 7 | 100 | 26.835 | 96.96 | -63.72 | 63.95 | 38.38 |  |  |  |
| tt | 7 | 150 | 40.253 | 147.72 | -58.23 | 58.28 | 41.95 |  |  |  |
| tt | 7 | 200 | 53.671 | 200.01 | -53.38 | 53.39 | 44.13 | 201.17 | -54.39 | 54.40 |
| tt | 7 | 250 | 67.088 | 251.12 | -49.27 | 49.28 | 44.76 |  |  |  |
| tt | 7 | 300 | 80.506 | 296.17 | -46.00 | 46.00 | 43.91 |  |  |  |
| tt | 7 | 400 | 107.341 | 361.07 | -41.63 | 41.64 | 41.01 | 346.22 | -43.21 | 43.31 |
| ss_hot | 11 | 25 | 7.021 | 24.77 | -70.01 | 71.60 | 25.91 |  |  |  |
| ss_hot | 11 | 50 | 14.043 | 49.57 | -69.52 | 70.90 | 31.94 | 50.87 | -64.87 | 66.96 |
| ss_hot | 11 | 100 | 28.085 | 99.36 | -67.59 | 68.41 | 37.97 |  |  |  |
| ss_hot | 11 | 150 | 42.128 | 149.55 | -64.75 | 65.13 | 41.51 |  |  |  |
| ss_hot | 11 | 200 | 56.170 | 200.13 | -61.54 | 61.69 | 43.98 | 202.65 | -61.26 | 61.40 |
| ss_hot | 11 | 250 | 70.213 | 250.83 | -58.31 | 58.37 | 45.77 |  |  |  |
| ss_hot | 11 | 300 | 84.256 | 300.97 | -55.20 | 55.23 | 46.91 |  |  |  |
| ss_hot | 11 | 400 | 112.341 | 394.59 | -49.61 | 49.69 | 46.77 | 372.69 | -50.26 | 50.68 |
| ss_cold | 11 | 25 | 6.727 | 23.36 | -68.54 | 70.58 | 26.91 |  |  |  |
| ss_cold | 11 | 50 | 13.453 | 46.86 | -67.62 | 69.17 | 32.95 | 48.20 | -63.02 | 64.57 |
| ss_cold | 11 | 100 | 26.907 | 94.87 | -64.26 | 64.88 | 39.07 |  |  |  |
| ss_cold | 11 | 150 | 40.360 | 145.35 | -59.86 | 60.05 | 42.70 |  |  |  |
| ss_cold | 11 | 200 | 53.814 | 200.12 | -55.19 | 55.25 | 45.11 | 202.83 | -55.87 | 55.90 |
| ss_cold | 11 | 250 | 67.267 | 261.69 | -50.34 | 50.37 | 45.93 |  |  |  |
| ss_cold | 11 | 300 | 80.720 | 333.10 | -44.85 | 45.05 | 43.69 |  |  |  |
| ss_cold | 11 | 400 | 107.627 | 85.92 | -24.90 | -12.72 | -14.09 | 320.58 | -28.56 | 18.31 |
| ff_cold | 3 | 25 | 7.049 | 24.80 | -70.41 | 71.45 | 26.50 |  |  |  |
| ff_cold | 3 | 50 | 14.097 | 49.79 | -67.08 | 67.53 | 32.55 | 52.29 | -66.29 | 67.18 |
| ff_cold | 3 | 100 | 28.195 | 100.82 | -59.13 | 59.19 | 38.64 |  |  |  |
| ff_cold | 3 | 150 | 42.292 | 152.20 | -52.53 | 52.54 | 41.87 |  |  |  |
| ff_cold | 3 | 200 | 56.389 | 198.55 | -47.61 | 47.61 | 42.81 | 199.38 | -49.12 | 49.12 |
| ff_cold | 3 | 250 | 70.486 | 234.86 | -44.12 | 44.12 | 41.96 |  |  |  |
| ff_cold | 3 | 300 | 84.584 | 262.04 | -41.59 | 41.59 | 40.48 |  |  |  |
| ff_cold | 3 | 400 | 112.778 | 299.50 | -38.05 | 38.06 | 37.65 | 293.03 | -39.93 | 39.93 |

## Transients

| corner | target (mVpp) | pair in the deck (mV) | pair at the pins (mV) | largest spur (MHz) | spur (dBc) | time points | minutes | folder |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 50 | 13.418 | 13.418 | 60 | -69.00 | 14707 | 3.4 | build/sweep/tt/50mvpp |
| tt | 200 | 53.671 | 53.670 | 60 | -54.40 | 14707 | 3.5 | build/sweep/tt/200mvpp |
| tt | 400 | 107.341 | 107.341 | 60 | -43.31 | 14707 | 3.5 | build/sweep/tt/400mvpp |
| ss_hot | 50 | 14.043 | 14.042 | 40 | -66.96 | 13937 | 3.6 | build/sweep/ss_hot/50mvpp |
| ss_hot | 200 | 56.170 | 56.170 | 60 | -61.40 | 13937 | 3.6 | build/sweep/ss_hot/200mvpp |
| ss_hot | 400 | 112.341 | 112.341 | 60 | -50.68 | 13937 | 3.6 | build/sweep/ss_hot/400mvpp |
| ss_cold | 50 | 13.453 | 13.454 | 40 | -64.57 | 14202 | 3.5 | build/sweep/ss_cold/50mvpp |
| ss_cold | 200 | 53.814 | 53.814 | 60 | -55.90 | 14202 | 3.4 | build/sweep/ss_cold/200mvpp |
| ss_cold | 400 | 107.627 | 107.627 | 15 | -18.31 | 14202 | 3.7 | build/sweep/ss_cold/400mvpp |
| ff_cold | 50 | 14.097 | 14.098 | 60 | -67.18 | 15371 | 3.7 | build/sweep/ff_cold/50mvpp |
| ff_cold | 200 | 56.389 | 56.389 | 60 | -49.12 | 15365 | 3.7 | build/sweep/ff_cold/200mvpp |
| ff_cold | 400 | 112.778 | 112.778 | 60 | -39.93 | 15361 | 3.8 | build/sweep/ff_cold/400mvpp |

## Failures

None.
