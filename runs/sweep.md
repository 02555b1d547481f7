# sweep

Made by `make sweep` on 2026-12-23 09:08 UTC. The parameters are read from build/model, where `make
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
The other targets have no transient. Up to 4 transients ran at once on one ngspice thread each, and
their minutes are wall time. The largest spur is the highest bin of the record other than dc and the
tone, harmonics included, and the largest bin off the harmonics is the highest bin that is no
multiple of the tone. Up to 300 mVpp, the largest amplitude, that bin must stay below -60 dBc, and
the model's tone must stay within 1 dB of each target; every point that does not is listed under
Failures.

## Parameters

| corner | model code | core | parameters written | model tone at the benches' pair (mVpp) |
|---|---:|---|---|---:|
| tt | 8 | extracted | 2026-12-23 07:30 UTC | 199.40 |
| ss_hot | 12 | extracted | 2026-12-23 07:31 UTC | 193.83 |
| ss_cold | 11 | extracted | 2026-12-23 07:34 UTC | 197.37 |
| ff_cold | 4 | extracted | 2026-12-23 07:30 UTC | 198.35 |

## Results

| corner | code | target (mVpp) | reference (mV) | model tone (mVpp) | model THD (dBc) | model SFDR (dB) | model SINAD (dB) | transistor tone (mVpp) | transistor THD (dBc) | transistor SFDR (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 8 | 25 | 6.294 | 23.39 | -71.37 | 72.69 | 26.07 |  |  |  |
| tt | 8 | 50 | 12.588 | 46.93 | -69.81 | 70.68 | 32.12 | 48.07 | -66.47 | 69.61 |
| tt | 8 | 100 | 25.175 | 95.08 | -64.84 | 65.08 | 38.24 |  |  |  |
| tt | 8 | 150 | 37.763 | 145.74 | -59.43 | 59.50 | 41.89 |  |  |  |
| tt | 8 | 200 | 50.351 | 200.08 | -54.42 | 54.44 | 44.27 | 197.56 | -55.87 | 55.88 |
| tt | 8 | 250 | 62.939 | 257.60 | -49.88 | 49.89 | 45.14 |  |  |  |
| tt | 8 | 300 | 75.526 | 312.76 | -45.99 | 46.00 | 44.09 | 295.35 | -48.32 | 48.35 |
| tt | 8 | 400 | 100.702 | 391.48 | -40.90 | 40.96 | 40.45 | 364.63 | -43.30 | 43.47 |
| ss_hot | 12 | 25 | 6.475 | 24.51 | -70.04 | 71.39 | 25.86 |  |  |  |
| ss_hot | 12 | 50 | 12.950 | 49.06 | -69.40 | 70.53 | 31.89 | 50.49 | -65.30 | 67.45 |
| ss_hot | 12 | 100 | 25.899 | 98.53 | -67.01 | 67.61 | 37.94 |  |  |  |
| ss_hot | 12 | 150 | 38.849 | 148.80 | -63.70 | 63.95 | 41.50 |  |  |  |
| ss_hot | 12 | 200 | 51.799 | 200.26 | -60.13 | 60.23 | 44.00 | 203.28 | -60.46 | 60.48 |
| ss_hot | 12 | 250 | 64.749 | 253.24 | -56.61 | 56.64 | 45.77 |  |  |  |
| ss_hot | 12 | 300 | 77.698 | 307.94 | -53.16 | 53.18 | 46.73 | 304.72 | -53.85 | 53.91 |
| ss_hot | 12 | 400 | 103.598 | 421.37 | -46.09 | 46.25 | 44.77 | 394.01 | -47.83 | 48.16 |
| ss_cold | 11 | 25 | 6.358 | 24.02 | -69.47 | 71.12 | 27.08 |  |  |  |
| ss_cold | 11 | 50 | 12.717 | 48.14 | -68.30 | 69.49 | 33.11 | 50.21 | -64.05 | 65.72 |
| ss_cold | 11 | 100 | 25.434 | 97.08 | -64.24 | 64.65 | 39.19 |  |  |  |
| ss_cold | 11 | 150 | 38.151 | 147.58 | -59.40 | 59.51 | 42.75 |  |  |  |
| ss_cold | 11 | 200 | 50.868 | 200.19 | -54.69 | 54.72 | 45.00 | 203.49 | -55.18 | 55.21 |
| ss_cold | 11 | 250 | 63.585 | 254.87 | -50.21 | 50.24 | 45.70 |  |  |  |
| ss_cold | 11 | 300 | 76.302 | 310.35 | -45.80 | 45.93 | 44.20 | 303.37 | -44.38 | 45.26 |
| ss_cold | 11 | 400 | 101.736 | 69.40 | -4.86 | -23.48 | -25.19 | 327.35 | -32.20 | 22.89 |
| ff_cold | 4 | 25 | 6.327 | 23.07 | -71.65 | 72.88 | 25.91 |  |  |  |
| ff_cold | 4 | 50 | 12.654 | 46.39 | -69.17 | 69.80 | 31.98 | 47.86 | -67.42 | 69.17 |
| ff_cold | 4 | 100 | 25.308 | 94.75 | -61.78 | 61.88 | 38.16 |  |  |  |
| ff_cold | 4 | 150 | 37.963 | 146.64 | -54.91 | 54.92 | 41.76 |  |  |  |
| ff_cold | 4 | 200 | 50.617 | 200.05 | -49.24 | 49.25 | 43.37 | 194.35 | -51.67 | 51.68 |
| ff_cold | 4 | 250 | 63.271 | 245.72 | -45.07 | 45.08 | 42.70 |  |  |  |
| ff_cold | 4 | 300 | 75.925 | 278.94 | -42.23 | 42.24 | 41.12 | 267.20 | -45.18 | 45.19 |
| ff_cold | 4 | 400 | 101.234 | 321.55 | -38.62 | 38.63 | 38.23 | 309.20 | -41.58 | 41.60 |

## Transients

| corner | target (mVpp) | pair in the deck (mV) | pair at the pins (mV) | largest spur (MHz) | spur (dBc) | largest bin off the harmonics (dBc) | time points | minutes | folder |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 50 | 12.588 | 12.588 | 40 | -69.61 | -81.50 | 14707 | 6.4 | build/sweep/tt/50mvpp |
| tt | 200 | 50.351 | 50.350 | 60 | -55.88 | -69.89 | 14707 | 6.5 | build/sweep/tt/200mvpp |
| tt | 300 | 75.526 | 75.526 | 60 | -48.35 | -66.87 | 14707 | 6.9 | build/sweep/tt/300mvpp |
| tt | 400 | 100.702 | 100.702 | 60 | -43.47 | -56.58 | 14707 | 6.5 | build/sweep/tt/400mvpp |
| ss_hot | 50 | 12.950 | 12.950 | 40 | -67.45 | -76.87 | 13937 | 4.6 | build/sweep/ss_hot/50mvpp |
| ss_hot | 200 | 51.799 | 51.799 | 60 | -60.48 | -71.66 | 13937 | 4.6 | build/sweep/ss_hot/200mvpp |
| ss_hot | 300 | 77.698 | 77.698 | 60 | -53.91 | -69.05 | 13937 | 4.6 | build/sweep/ss_hot/300mvpp |
| ss_hot | 400 | 103.598 | 103.598 | 60 | -48.16 | -58.56 | 13937 | 4.5 | build/sweep/ss_hot/400mvpp |
| ss_cold | 50 | 12.717 | 12.717 | 40 | -65.72 | -75.73 | 14202 | 6.1 | build/sweep/ss_cold/50mvpp |
| ss_cold | 200 | 50.868 | 50.868 | 60 | -55.21 | -66.86 | 14202 | 6.1 | build/sweep/ss_cold/200mvpp |
| ss_cold | 300 | 76.302 | 76.302 | 60 | -45.26 | -45.80 | 14202 | 6.1 | build/sweep/ss_cold/300mvpp |
| ss_cold | 400 | 101.736 | 101.736 | 15 | -22.89 | -22.89 | 14202 | 6.1 | build/sweep/ss_cold/400mvpp |
| ff_cold | 50 | 12.654 | 12.654 | 60 | -69.17 | -81.11 | 15371 | 5.7 | build/sweep/ff_cold/50mvpp |
| ff_cold | 200 | 50.617 | 50.617 | 60 | -51.68 | -68.74 | 15371 | 5.5 | build/sweep/ff_cold/200mvpp |
| ff_cold | 300 | 75.925 | 75.926 | 60 | -45.19 | -72.36 | 15371 | 5.7 | build/sweep/ff_cold/300mvpp |
| ff_cold | 400 | 101.234 | 101.234 | 60 | -41.60 | -74.22 | 15371 | 5.7 | build/sweep/ff_cold/400mvpp |

## Failures

- ss_cold at 300 mVpp: transistors' largest bin off the harmonics at -45.80 dBc, not below -60 dBc
- ss_cold at 400 mVpp: transistors' largest bin off the harmonics at -22.89 dBc, not below -60 dBc, above the largest amplitude of 300 mVpp
- ss_hot at 400 mVpp: transistors' largest bin off the harmonics at -58.56 dBc, not below -60 dBc, above the largest amplitude of 300 mVpp
- tt at 400 mVpp: transistors' largest bin off the harmonics at -56.58 dBc, not below -60 dBc, above the largest amplitude of 300 mVpp
- ss_cold at 400 mVpp: the model's tone is 69.40 mVpp, -15.21 dB from its target
- ff_cold at 400 mVpp: the model's tone is 321.55 mVpp, -1.90 dB from its target
