# noise

Made by `make noise` (`python3 benches/noise_roles.py`) on 2026-12-23 06:26 UTC, which runs
`signoff sim signoff/locsine.toml noise --corner CORNER --schematic` at each corner.

Integrated differential output noise from 10 kHz to 200 MHz, an estimate from .noise of the
schematic with the clock stopped and the sequencer held at level 4 positive, at each corner's
code of largest gain at 20 MHz (the code that the trim chooses). Each device counts with its own
noise terms (channel, flicker, gate and series resistances of the MOS; body and end terms of the
resistors), added in power; the share is of the total noise power. Roles are read from the instance
paths, and a device that fits none is counted under other.

| role | tt (code 8) uVrms | share (%) | ss_hot (code 13) uVrms | share (%) | ss_cold (code 11) uVrms | share (%) | ff_cold (code 5) uVrms | share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| unit pairs | 194.0 | 22.3 | 208.4 | 21.6 | 173.4 | 21.5 | 199.7 | 22.7 |
| unit tails | 71.8 | 3.1 | 106.9 | 5.7 | 79.0 | 4.5 | 61.3 | 2.1 |
| unit degeneration | 107.2 | 6.8 | 131.0 | 8.5 | 105.4 | 8.0 | 100.8 | 5.8 |
| returns | 162.9 | 15.7 | 173.9 | 15.1 | 150.1 | 16.1 | 165.9 | 15.7 |
| fold sources | 124.7 | 9.2 | 126.3 | 7.9 | 108.6 | 8.4 | 132.2 | 9.9 |
| fold common gates | 17.2 | 0.2 | 22.0 | 0.2 | 14.6 | 0.2 | 20.8 | 0.2 |
| fold cascodes | 34.0 | 0.7 | 38.9 | 0.8 | 29.3 | 0.6 | 34.4 | 0.7 |
| fold pull-downs | 229.3 | 31.2 | 237.4 | 28.1 | 201.0 | 28.9 | 241.4 | 33.2 |
| phase lead | 9.4 | 0.1 | 9.8 | 0.0 | 8.1 | 0.0 | 9.9 | 0.1 |
| CMFB | 5.2 | 0.0 | 5.5 | 0.0 | 4.4 | 0.0 | 7.0 | 0.0 |
| bias | 2.3 | 0.0 | 3.5 | 0.0 | 1.6 | 0.0 | 7.6 | 0.0 |
| input transconductor pairs | 79.5 | 3.7 | 85.0 | 3.6 | 71.0 | 3.6 | 81.3 | 3.8 |
| input transconductor tails | 34.8 | 0.7 | 48.1 | 1.2 | 36.8 | 1.0 | 32.6 | 0.6 |
| input transconductor degeneration | 47.7 | 1.3 | 57.9 | 1.7 | 46.6 | 1.6 | 44.5 | 1.1 |
| input transconductor switches | 22.0 | 0.3 | 32.9 | 0.5 | 29.6 | 0.6 | 16.9 | 0.2 |
| input transconductor decoupling | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| integrator series resistors | 22.6 | 0.3 | 27.5 | 0.4 | 23.0 | 0.4 | 20.0 | 0.2 |
| integrating capacitors | 0.6 | 0.0 | 0.7 | 0.0 | 0.6 | 0.0 | 0.6 | 0.0 |
| buffer | 84.1 | 4.2 | 95.1 | 4.5 | 80.0 | 4.6 | 79.7 | 3.6 |
| sequencer | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| reference source resistors | 11.7 | 0.1 | 13.4 | 0.1 | 11.1 | 0.1 | 11.2 | 0.1 |
| other bench source resistors | 0.2 | 0.0 | 0.2 | 0.0 | 0.1 | 0.0 | 0.6 | 0.0 |
| sum of the roles | 410.5 | 100.0 | 448.0 | 100.0 | 373.9 | 100.0 | 419.2 | 100.0 |
| onoise_total | 410.5 | 100.0 | 448.0 | 100.0 | 373.9 | 100.0 | 419.2 | 100.0 |

| corner | code | noise_uvrms (bench) | roles against onoise_total (%) | 1/f share of the power (%) |
|---|---|---:|---:|---:|
| tt | 8 | 410.5 | +0.000 | 1.5 |
| ss_hot | 13 | 448.0 | +0.000 | 1.8 |
| ss_cold | 11 | 373.9 | +0.000 | 1.6 |
| ff_cold | 5 | 419.2 | +0.000 | 1.2 |

Devices that fit no role: none.
