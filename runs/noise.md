# noise

Made by `make noise` (`python3 benches/noise_roles.py`) on 2026-12-23 09:24 UTC, which runs
`signoff sim signoff/locsine.toml noise --corner CORNER --schematic` at each corner.

Integrated differential output noise from 10 kHz to 200 MHz, an estimate from .noise of the
schematic with the clock stopped and the sequencer held at level 4 positive, at each corner's
code of largest gain at 20 MHz (the code that the trim chooses). Each device counts with its own
noise terms (channel, flicker, gate and series resistances of the MOS; body and end terms of the
resistors), added in power; the share is of the total noise power. Roles are read from the instance
paths, and a device that fits none is counted under other.

| role | tt (code 8) uVrms | share (%) | ss_hot (code 12) uVrms | share (%) | ss_cold (code 11) uVrms | share (%) | ff_cold (code 4) uVrms | share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| unit pairs | 191.5 | 22.5 | 204.2 | 22.0 | 173.2 | 21.7 | 193.1 | 22.8 |
| unit tails | 70.9 | 3.1 | 98.1 | 5.1 | 79.0 | 4.5 | 56.0 | 1.9 |
| unit degeneration | 106.0 | 6.9 | 125.3 | 8.3 | 105.5 | 8.0 | 95.4 | 5.6 |
| returns | 160.7 | 15.9 | 169.9 | 15.2 | 149.7 | 16.2 | 161.1 | 15.9 |
| fold sources | 123.1 | 9.3 | 125.2 | 8.3 | 108.3 | 8.5 | 130.5 | 10.4 |
| fold common gates | 15.9 | 0.2 | 18.0 | 0.2 | 14.3 | 0.1 | 16.3 | 0.2 |
| fold cascodes | 32.7 | 0.7 | 37.0 | 0.7 | 28.3 | 0.6 | 32.7 | 0.7 |
| fold pull-downs | 223.6 | 30.7 | 231.0 | 28.2 | 198.8 | 28.6 | 232.2 | 32.9 |
| phase lead | 8.5 | 0.0 | 9.4 | 0.0 | 7.7 | 0.0 | 8.9 | 0.0 |
| CMFB | 9.6 | 0.1 | 9.9 | 0.1 | 8.4 | 0.1 | 10.0 | 0.1 |
| bias | 1.5 | 0.0 | 0.9 | 0.0 | 1.3 | 0.0 | 2.1 | 0.0 |
| input transconductor pairs | 78.7 | 3.8 | 83.8 | 3.7 | 71.1 | 3.7 | 79.3 | 3.8 |
| input transconductor tails | 34.1 | 0.7 | 44.5 | 1.0 | 36.7 | 1.0 | 30.1 | 0.6 |
| input transconductor degeneration | 47.3 | 1.4 | 55.8 | 1.6 | 46.8 | 1.6 | 42.5 | 1.1 |
| input transconductor switches | 22.0 | 0.3 | 32.2 | 0.5 | 29.6 | 0.6 | 16.6 | 0.2 |
| input transconductor decoupling | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| integrator series resistors | 23.2 | 0.3 | 27.9 | 0.4 | 23.7 | 0.4 | 20.3 | 0.3 |
| integrating capacitors | 0.6 | 0.0 | 0.7 | 0.0 | 0.6 | 0.0 | 0.6 | 0.0 |
| buffer | 81.4 | 4.1 | 92.4 | 4.5 | 77.1 | 4.3 | 77.3 | 3.7 |
| sequencer | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| reference source resistors | 11.7 | 0.1 | 13.1 | 0.1 | 11.2 | 0.1 | 11.1 | 0.1 |
| other bench source resistors | 0.1 | 0.0 | 0.1 | 0.0 | 0.1 | 0.0 | 0.3 | 0.0 |
| sum of the roles | 403.5 | 100.0 | 435.3 | 100.0 | 371.8 | 100.0 | 404.6 | 100.0 |
| onoise_total | 403.5 | 100.0 | 435.3 | 100.0 | 371.8 | 100.0 | 404.6 | 100.0 |

| corner | code | noise_uvrms (bench) | roles against onoise_total (%) | 1/f share of the power (%) |
|---|---|---:|---:|---:|
| tt | 8 | 403.5 | +0.000 | 1.4 |
| ss_hot | 12 | 435.3 | +0.000 | 1.7 |
| ss_cold | 11 | 371.8 | +0.000 | 1.5 |
| ff_cold | 4 | 404.6 | -0.000 | 1.2 |

Devices that fit no role: none.
