# sweep

Made by `make sweep` on 2026-12-22 20:56 UTC. The parameters are read from build/model, where `make
model` runs the model bench at each corner (`signoff sim signoff/locsine.toml model --corner
tt,ss_hot,ss_cold,ff_cold --out build/model`). The transistor points use the models (header.spice)
and cells (cells.spice, extracted core included) of the same runs, so both describe the same
circuit.

The model curve is at each corner's model code, with the reference pair scaled by each target over
the model's tone at the benches' pair. The held-state currents are scaled with it, so the
time-variant transconductor's own compression at other references is not in the model figures. The
unit cubic is fitted over 150 mV of differential input, and integrator swings beyond it (tones above
about 250 mVpp) are extrapolated.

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
| tt | 7 | extracted | 2026-12-22 20:18 UTC | 199.32 |
| ss_hot | 11 | extracted | 2026-12-22 20:14 UTC | 192.09 |
| ss_cold | 11 | extracted | 2026-12-22 20:24 UTC | 195.61 |
| ff_cold | 3 | extracted | 2026-12-22 20:29 UTC | 190.50 |

## Results

| corner | code | target (mVpp) | reference (mV) | model tone (mVpp) | model THD (dBc) | model SFDR (dB) | model SINAD (dB) | transistor tone (mVpp) | transistor THD (dBc) | transistor SFDR (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 7 | 25 | 6.723 | 24.47 | -81.92 | 84.15 | 26.43 |  |  |  |
| tt | 7 | 50 | 13.446 | 49.04 | -78.55 | 81.00 | 32.47 | 49.65 | -66.35 | 68.99 |
| tt | 7 | 100 | 26.892 | 98.73 | -68.06 | 68.22 | 38.54 |  |  |  |
| tt | 7 | 150 | 40.338 | 149.34 | -60.62 | 60.65 | 42.08 |  |  |  |
| tt | 7 | 200 | 53.784 | 200.00 | -55.10 | 55.11 | 44.30 | 201.59 | -54.36 | 54.36 |
| tt | 7 | 250 | 67.230 | 248.10 | -50.80 | 50.80 | 45.17 |  |  |  |
| tt | 7 | 300 | 80.676 | 290.41 | -47.47 | 47.47 | 44.68 |  |  |  |
| tt | 7 | 400 | 107.568 | 354.31 | -42.86 | 42.86 | 42.04 | 346.58 | -43.18 | 43.29 |
| ss_hot | 11 | 25 | 6.976 | 25.15 | -82.36 | 84.47 | 26.04 |  |  |  |
| ss_hot | 11 | 50 | 13.952 | 50.29 | -81.99 | 84.48 | 32.06 | 50.54 | -64.84 | 66.90 |
| ss_hot | 11 | 100 | 27.904 | 100.49 | -78.29 | 80.36 | 38.08 |  |  |  |
| ss_hot | 11 | 150 | 41.856 | 150.45 | -72.72 | 73.19 | 41.58 |  |  |  |
| ss_hot | 11 | 200 | 55.808 | 199.85 | -67.83 | 67.98 | 44.03 | 201.37 | -61.34 | 61.48 |
| ss_hot | 11 | 250 | 69.760 | 248.15 | -63.81 | 63.87 | 45.86 |  |  |  |
| ss_hot | 11 | 300 | 83.712 | 294.64 | -60.44 | 60.46 | 47.21 |  |  |  |
| ss_hot | 11 | 400 | 111.616 | 379.30 | -55.12 | 55.13 | 48.54 | 371.05 | -50.41 | 50.82 |
| ss_cold | 11 | 25 | 6.851 | 24.33 | -81.82 | 83.85 | 27.26 |  |  |  |
| ss_cold | 11 | 50 | 13.701 | 48.74 | -80.65 | 83.88 | 33.29 | 49.10 | -63.12 | 64.73 |
| ss_cold | 11 | 100 | 27.402 | 98.10 | -72.75 | 73.30 | 39.37 |  |  |  |
| ss_cold | 11 | 150 | 41.103 | 148.56 | -65.53 | 65.62 | 42.95 |  |  |  |
| ss_cold | 11 | 200 | 54.804 | 200.17 | -59.95 | 59.98 | 45.41 | 207.05 | -55.51 | 55.53 |
| ss_cold | 11 | 250 | 68.505 | 251.92 | -55.42 | 55.43 | 46.90 |  |  |  |
| ss_cold | 11 | 300 | 82.206 | 301.32 | -51.69 | 51.69 | 47.20 |  |  |  |
| ss_cold | 11 | 400 | 109.608 | 382.66 | -46.23 | 46.23 | 45.03 | 324.29 | -29.45 | 18.50 |
| ff_cold | 3 | 25 | 7.034 | 25.23 | -80.87 | 84.20 | 26.65 |  |  |  |
| ff_cold | 3 | 50 | 14.069 | 50.61 | -73.26 | 73.85 | 32.69 | 52.18 | -66.30 | 67.19 |
| ff_cold | 3 | 100 | 28.137 | 102.10 | -61.10 | 61.13 | 38.76 |  |  |  |
| ff_cold | 3 | 150 | 42.206 | 153.10 | -53.44 | 53.44 | 41.99 |  |  |  |
| ff_cold | 3 | 200 | 56.274 | 198.41 | -48.14 | 48.15 | 42.98 | 199.07 | -49.15 | 49.16 |
| ff_cold | 3 | 250 | 70.343 | 234.07 | -44.46 | 44.47 | 42.15 |  |  |  |
| ff_cold | 3 | 300 | 84.411 | 261.14 | -41.81 | 41.81 | 40.65 |  |  |  |
| ff_cold | 3 | 400 | 112.548 | 299.03 | -38.13 | 38.14 | 37.72 | 292.81 | -39.95 | 39.95 |

## Transients

| corner | target (mVpp) | pair in the deck (mV) | pair at the pins (mV) | largest spur (MHz) | spur (dBc) | time points | minutes | folder |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 50 | 13.446 | 13.446 | 60 | -68.99 | 14707 | 3.4 | build/sweep/tt/50mvpp |
| tt | 200 | 53.784 | 53.784 | 60 | -54.36 | 14707 | 3.5 | build/sweep/tt/200mvpp |
| tt | 400 | 107.568 | 107.568 | 60 | -43.29 | 14707 | 3.5 | build/sweep/tt/400mvpp |
| ss_hot | 50 | 13.952 | 13.952 | 40 | -66.90 | 13937 | 3.9 | build/sweep/ss_hot/50mvpp |
| ss_hot | 200 | 55.808 | 55.808 | 60 | -61.48 | 13937 | 3.9 | build/sweep/ss_hot/200mvpp |
| ss_hot | 400 | 111.616 | 111.616 | 60 | -50.82 | 13937 | 3.9 | build/sweep/ss_hot/400mvpp |
| ss_cold | 50 | 13.701 | 13.702 | 40 | -64.73 | 14202 | 3.4 | build/sweep/ss_cold/50mvpp |
| ss_cold | 200 | 54.804 | 54.804 | 60 | -55.53 | 14202 | 3.4 | build/sweep/ss_cold/200mvpp |
| ss_cold | 400 | 109.608 | 109.608 | 15 | -18.50 | 14202 | 3.3 | build/sweep/ss_cold/400mvpp |
| ff_cold | 50 | 14.069 | 14.068 | 60 | -67.19 | 15371 | 3.3 | build/sweep/ff_cold/50mvpp |
| ff_cold | 200 | 56.274 | 56.274 | 60 | -49.16 | 15365 | 3.4 | build/sweep/ff_cold/200mvpp |
| ff_cold | 400 | 112.548 | 112.548 | 60 | -39.95 | 15361 | 3.5 | build/sweep/ff_cold/400mvpp |

## Failures

None.
