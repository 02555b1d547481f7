# noise

Made by `make noise` (`python3 benches/noise_roles.py`) on 2026-12-24 00:55 UTC, which runs
`signoff sim signoff/locsine.toml noise --corner CORNER --schematic` at each corner.

Integrated differential output noise from 10 kHz to 200 MHz, an estimate from .noise of the
schematic with the clock stopped and the sequencer held at level 4 positive, at each corner's
code of largest gain at 20 MHz (the code that the trim chooses). Each device counts with its own
noise terms (channel, flicker, gate and series resistances of the MOS; body and end terms of the
resistors), added in power; the share is of the total noise power. Roles are read from the instance
paths, and a device that fits none is counted under other.

| role | tt (code 7) uVrms | share (%) | ss_hot (code 12) uVrms | share (%) | ss_cold (code 11) uVrms | share (%) | ff_cold (code 3) uVrms | share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| unit pairs | 191.9 | 22.5 | 204.4 | 22.0 | 173.3 | 21.7 | 192.3 | 22.6 |
| unit tails | 67.1 | 2.8 | 98.1 | 5.1 | 78.9 | 4.5 | 53.0 | 1.7 |
| unit degeneration | 103.9 | 6.6 | 125.4 | 8.3 | 105.5 | 8.0 | 92.9 | 5.3 |
| returns | 160.6 | 15.8 | 170.1 | 15.3 | 149.9 | 16.2 | 160.0 | 15.7 |
| fold sources | 124.8 | 9.5 | 125.3 | 8.3 | 108.4 | 8.5 | 131.8 | 10.6 |
| fold common gates | 15.7 | 0.2 | 18.1 | 0.2 | 14.3 | 0.1 | 15.8 | 0.2 |
| fold cascodes | 32.2 | 0.6 | 37.0 | 0.7 | 28.3 | 0.6 | 32.2 | 0.6 |
| fold pull-downs | 226.5 | 31.4 | 231.0 | 28.1 | 198.7 | 28.5 | 234.3 | 33.6 |
| phase lead | 8.6 | 0.0 | 9.4 | 0.0 | 7.6 | 0.0 | 8.9 | 0.0 |
| CMFB | 9.5 | 0.1 | 9.9 | 0.1 | 8.4 | 0.1 | 9.9 | 0.1 |
| bias | 1.6 | 0.0 | 0.9 | 0.0 | 1.3 | 0.0 | 2.1 | 0.0 |
| input transconductor pairs | 78.9 | 3.8 | 83.9 | 3.7 | 71.1 | 3.7 | 79.0 | 3.8 |
| input transconductor tails | 32.8 | 0.7 | 44.6 | 1.0 | 36.7 | 1.0 | 29.4 | 0.5 |
| input transconductor degeneration | 46.3 | 1.3 | 55.9 | 1.6 | 46.8 | 1.6 | 41.3 | 1.0 |
| input transconductor switches | 21.5 | 0.3 | 32.2 | 0.5 | 29.7 | 0.6 | 16.2 | 0.2 |
| input transconductor decoupling | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| integrator series resistors | 22.9 | 0.3 | 27.9 | 0.4 | 23.7 | 0.4 | 20.0 | 0.2 |
| integrating capacitors | 0.6 | 0.0 | 0.7 | 0.0 | 0.6 | 0.0 | 0.5 | 0.0 |
| buffer | 81.4 | 4.1 | 92.4 | 4.5 | 77.1 | 4.3 | 77.3 | 3.7 |
| sequencer | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| reference source resistors | 11.5 | 0.1 | 13.1 | 0.1 | 11.2 | 0.1 | 10.8 | 0.1 |
| other bench source resistors | 0.2 | 0.0 | 0.1 | 0.0 | 0.1 | 0.0 | 0.3 | 0.0 |
| sum of the roles | 404.2 | 100.0 | 435.5 | 100.0 | 371.9 | 100.0 | 404.1 | 100.0 |
| onoise_total | 404.2 | 100.0 | 435.5 | 100.0 | 371.9 | 100.0 | 404.1 | 100.0 |

| corner | code | noise_uvrms (bench) | roles against onoise_total (%) | 1/f share of the power (%) |
|---|---|---:|---:|---:|
| tt | 7 | 404.2 | +0.000 | 1.4 |
| ss_hot | 12 | 435.5 | -0.000 | 1.7 |
| ss_cold | 11 | 371.9 | +0.000 | 1.5 |
| ff_cold | 3 | 404.1 | -0.000 | 1.2 |

Devices that fit no role: none.
