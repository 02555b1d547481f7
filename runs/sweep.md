# sweep

Made by `make sweep` on 2026-12-24 01:26 UTC. The parameters are read from build/model, where `make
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
references of the 50, 200, 300 and 400 mVpp targets, measured over 4 periods from 650 ns. The pair
is set by a second `.param vref` after benches/reference.inc, because ngspice keeps the last
definition of a name, and the start-up solution in each run's log shows it across vrefp and vrefn.
The other targets have no transient. Up to 3 transients ran at once on one ngspice thread each, and
their minutes are wall time. The largest spur is the highest bin of the record other than dc and the
tone, harmonics included, and the largest bin off the harmonics is the highest bin that is no
multiple of the tone. Up to 300 mVpp, the largest amplitude, that bin must stay below -60 dBc, and
the model's tone must stay within 1 dB of each target; every point that does not is listed under
Failures.

## Parameters

| corner | model code | core | parameters written | model tone at the benches' pair (mVpp) |
|---|---:|---|---|---:|
| tt | 7 | extracted | 2026-12-24 01:12 UTC | 185.72 |
| ss_hot | 12 | extracted | 2026-12-24 01:11 UTC | 194.35 |
| ss_cold | 11 | extracted | 2026-12-24 01:14 UTC | 197.91 |
| ff_cold | 3 | extracted | 2026-12-24 01:09 UTC | 179.35 |

## Results

| corner | code | target (mVpp) | reference (mV) | model tone (mVpp) | model THD (dBc) | model SFDR (dB) | model SINAD (dB) | transistor tone (mVpp) | transistor THD (dBc) | transistor SFDR (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 7 | 25 | 6.757 | 25.09 | -72.60 | 74.00 | 26.67 |  |  |  |
| tt | 7 | 50 | 13.515 | 50.22 | -70.27 | 71.03 | 32.69 | 51.87 | -70.13 | 71.42 |
| tt | 7 | 100 | 27.030 | 100.63 | -63.83 | 63.98 | 38.72 |  |  |  |
| tt | 7 | 150 | 40.545 | 150.81 | -57.98 | 58.01 | 42.13 |  |  |  |
| tt | 7 | 200 | 54.060 | 199.23 | -53.27 | 53.28 | 44.10 | 198.95 | -55.33 | 55.36 |
| tt | 7 | 250 | 67.575 | 243.46 | -49.54 | 49.55 | 44.69 |  |  |  |
| tt | 7 | 300 | 81.090 | 281.64 | -46.62 | 46.63 | 44.10 | 274.86 | -48.94 | 48.96 |
| tt | 7 | 400 | 108.120 | 339.97 | -42.52 | 42.54 | 41.70 | 327.86 | -45.12 | 45.18 |
| ss_hot | 12 | 25 | 6.457 | 24.52 | -71.15 | 72.19 | 25.86 |  |  |  |
| ss_hot | 12 | 50 | 12.915 | 49.08 | -70.40 | 71.25 | 31.89 | 50.53 | -69.19 | 70.71 |
| ss_hot | 12 | 100 | 25.829 | 98.55 | -67.66 | 68.08 | 37.94 |  |  |  |
| ss_hot | 12 | 150 | 38.744 | 148.81 | -64.05 | 64.22 | 41.50 |  |  |  |
| ss_hot | 12 | 200 | 51.659 | 200.23 | -60.30 | 60.36 | 44.00 | 203.39 | -60.68 | 60.71 |
| ss_hot | 12 | 250 | 64.574 | 253.10 | -56.68 | 56.70 | 45.77 |  |  |  |
| ss_hot | 12 | 300 | 77.488 | 307.56 | -53.20 | 53.20 | 46.72 | 304.74 | -53.86 | 53.92 |
| ss_hot | 12 | 400 | 103.318 | 419.55 | -46.18 | 46.33 | 44.82 | 393.66 | -47.74 | 48.06 |
| ss_cold | 11 | 25 | 6.341 | 24.03 | -70.89 | 72.20 | 27.08 |  |  |  |
| ss_cold | 11 | 50 | 12.683 | 48.16 | -69.45 | 70.34 | 33.12 | 50.26 | -67.85 | 70.74 |
| ss_cold | 11 | 100 | 25.366 | 97.11 | -64.79 | 65.06 | 39.20 |  |  |  |
| ss_cold | 11 | 150 | 38.048 | 147.60 | -59.61 | 59.68 | 42.75 |  |  |  |
| ss_cold | 11 | 200 | 50.731 | 200.15 | -54.77 | 54.78 | 45.01 | 203.71 | -55.28 | 55.31 |
| ss_cold | 11 | 250 | 63.414 | 254.64 | -50.23 | 50.25 | 45.70 |  |  |  |
| ss_cold | 11 | 300 | 76.097 | 309.71 | -45.82 | 45.96 | 44.21 | 302.96 | -44.08 | 44.67 |
| ss_cold | 11 | 400 | 101.462 | 66.27 | -4.70 | -23.89 | -25.59 | 325.04 | -31.69 | 22.32 |
| ff_cold | 3 | 25 | 6.998 | 25.59 | -71.61 | 72.99 | 26.82 |  |  |  |
| ff_cold | 3 | 50 | 13.995 | 51.27 | -67.68 | 68.18 | 32.85 | 53.33 | -67.80 | 69.81 |
| ff_cold | 3 | 100 | 27.991 | 102.83 | -59.21 | 59.28 | 38.86 |  |  |  |
| ff_cold | 3 | 150 | 41.986 | 152.73 | -52.72 | 52.73 | 41.96 |  |  |  |
| ff_cold | 3 | 200 | 55.981 | 196.30 | -48.04 | 48.04 | 42.92 | 194.68 | -50.75 | 50.77 |
| ff_cold | 3 | 250 | 69.976 | 230.84 | -44.69 | 44.69 | 42.25 |  |  |  |
| ff_cold | 3 | 300 | 83.972 | 257.54 | -42.21 | 42.21 | 40.93 | 253.29 | -45.05 | 45.06 |
| ff_cold | 3 | 400 | 111.962 | 295.69 | -38.69 | 38.70 | 38.22 | 289.89 | -41.65 | 41.66 |

## Transients

| corner | target (mVpp) | pair in the deck (mV) | pair at the pins (mV) | largest spur (MHz) | spur (dBc) | largest bin off the harmonics (dBc) | time points | minutes | folder |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 50 | 13.515 | 13.514 | 60 | -71.42 | -75.43 | 14707 | 5.4 | build/sweep/tt/50mvpp |
| tt | 200 | 54.060 | 54.060 | 60 | -55.36 | -77.86 | 14707 | 5.9 | build/sweep/tt/200mvpp |
| tt | 300 | 81.090 | 81.090 | 60 | -48.96 | -70.47 | 14707 | 5.6 | build/sweep/tt/300mvpp |
| tt | 400 | 108.120 | 108.120 | 60 | -45.18 | -67.26 | 14707 | 4.9 | build/sweep/tt/400mvpp |
| ss_hot | 50 | 12.915 | 12.914 | 60 | -70.71 | -76.65 | 13937 | 4.9 | build/sweep/ss_hot/50mvpp |
| ss_hot | 200 | 51.659 | 51.659 | 60 | -60.71 | -71.54 | 13937 | 5.4 | build/sweep/ss_hot/200mvpp |
| ss_hot | 300 | 77.488 | 77.488 | 60 | -53.92 | -69.11 | 13937 | 4.4 | build/sweep/ss_hot/300mvpp |
| ss_hot | 400 | 103.318 | 103.318 | 60 | -48.06 | -57.76 | 13937 | 4.5 | build/sweep/ss_hot/400mvpp |
| ss_cold | 50 | 12.683 | 12.682 | 60 | -70.74 | -75.57 | 14202 | 4.3 | build/sweep/ss_cold/50mvpp |
| ss_cold | 200 | 50.731 | 50.731 | 60 | -55.31 | -66.81 | 14202 | 3.8 | build/sweep/ss_cold/200mvpp |
| ss_cold | 300 | 76.097 | 76.096 | 15 | -44.67 | -44.67 | 14202 | 3.8 | build/sweep/ss_cold/300mvpp |
| ss_cold | 400 | 101.462 | 101.462 | 15 | -22.32 | -22.32 | 14202 | 3.9 | build/sweep/ss_cold/400mvpp |
| ff_cold | 50 | 13.995 | 13.996 | 60 | -69.81 | -76.87 | 15364 | 4.5 | build/sweep/ff_cold/50mvpp |
| ff_cold | 200 | 55.981 | 55.981 | 60 | -50.77 | -79.86 | 15361 | 4.5 | build/sweep/ff_cold/200mvpp |
| ff_cold | 300 | 83.972 | 83.972 | 60 | -45.06 | -73.36 | 15361 | 4.8 | build/sweep/ff_cold/300mvpp |
| ff_cold | 400 | 111.962 | 111.962 | 60 | -41.66 | -74.60 | 15361 | 3.9 | build/sweep/ff_cold/400mvpp |

## Failures

- ss_cold at 300 mVpp: transistors' largest bin off the harmonics at -44.67 dBc, not below -60 dBc
- ss_cold at 400 mVpp: transistors' largest bin off the harmonics at -22.32 dBc, not below -60 dBc, above the largest amplitude of 300 mVpp
- ss_hot at 400 mVpp: transistors' largest bin off the harmonics at -57.76 dBc, not below -60 dBc, above the largest amplitude of 300 mVpp
- tt at 400 mVpp: the model's tone is 339.97 mVpp, -1.41 dB from its target
- ss_cold at 400 mVpp: the model's tone is 66.27 mVpp, -15.61 dB from its target
- ff_cold at 300 mVpp: the model's tone is 257.54 mVpp, -1.33 dB from its target
- ff_cold at 400 mVpp: the model's tone is 295.69 mVpp, -2.62 dB from its target
