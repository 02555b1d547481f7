# noise

Made by `make noise` (`python3 benches/noise_roles.py`) on 2026-12-22 14:27 UTC, which runs
`signoff sim signoff/locsine.toml noise --corner CORNER --schematic` at each corner.

Integrated differential output noise from 10 kHz to 200 MHz, an estimate from .noise of the
schematic with the clock stopped and the sequencer held at level 4 positive, at each corner's
code of largest gain at 20 MHz (the code that the trim chooses). Each device counts with its own
noise terms (channel, flicker, gate and series resistances of the MOS; body and end terms of the
resistors), added in power; the share is of the total noise power. Roles are read from the instance
paths, and a device that fits none is counted under other.

| role | tt (code 7) uVrms | share (%) | ss_hot (code 11) uVrms | share (%) | ss_cold (code 11) uVrms | share (%) | ff_cold (code 3) uVrms | share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| unit pairs | 191.2 | 22.3 | 202.1 | 21.5 | 168.5 | 21.2 | 193.7 | 22.7 |
| unit tails | 101.5 | 6.3 | 136.7 | 9.8 | 114.5 | 9.8 | 79.0 | 3.8 |
| unit degeneration | 102.3 | 6.4 | 119.0 | 7.4 | 100.8 | 7.6 | 91.9 | 5.1 |
| returns | 140.9 | 12.1 | 144.1 | 10.9 | 123.5 | 11.4 | 146.1 | 12.9 |
| fold sources | 119.5 | 8.7 | 119.9 | 7.5 | 101.2 | 7.6 | 128.4 | 10.0 |
| fold common gates | 16.3 | 0.2 | 18.4 | 0.2 | 14.5 | 0.2 | 16.3 | 0.2 |
| fold cascodes | 32.9 | 0.7 | 36.9 | 0.7 | 28.4 | 0.6 | 32.8 | 0.7 |
| fold pull-downs | 226.6 | 31.4 | 233.4 | 28.6 | 194.0 | 28.1 | 237.9 | 34.2 |
| phase lead | 21.0 | 0.3 | 18.3 | 0.2 | 18.3 | 0.2 | 23.7 | 0.3 |
| CMFB | 4.9 | 0.0 | 5.1 | 0.0 | 4.2 | 0.0 | 5.2 | 0.0 |
| bias | 0.8 | 0.0 | 1.5 | 0.0 | 1.0 | 0.0 | 1.1 | 0.0 |
| input transconductor pairs | 78.3 | 3.7 | 82.8 | 3.6 | 69.0 | 3.6 | 79.1 | 3.8 |
| input transconductor tails | 47.0 | 1.4 | 61.4 | 2.0 | 51.7 | 2.0 | 39.3 | 0.9 |
| input transconductor degeneration | 45.4 | 1.3 | 52.8 | 1.5 | 44.6 | 1.5 | 40.5 | 1.0 |
| input transconductor switches | 21.3 | 0.3 | 31.0 | 0.5 | 28.6 | 0.6 | 16.0 | 0.2 |
| input transconductor decoupling | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| integrator series resistors | 31.2 | 0.6 | 37.3 | 0.7 | 31.6 | 0.7 | 27.5 | 0.5 |
| integrating capacitors | 0.6 | 0.0 | 0.7 | 0.0 | 0.6 | 0.0 | 0.6 | 0.0 |
| buffer | 84.2 | 4.3 | 95.2 | 4.8 | 80.1 | 4.8 | 79.8 | 3.8 |
| sequencer | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| reference source resistors | 11.3 | 0.1 | 12.6 | 0.1 | 10.7 | 0.1 | 10.7 | 0.1 |
| other bench source resistors | 0.1 | 0.0 | 0.1 | 0.0 | 0.0 | 0.0 | 0.1 | 0.0 |
| sum of the roles | 404.5 | 100.0 | 436.3 | 100.0 | 365.9 | 100.0 | 406.8 | 100.0 |
| onoise_total | 404.5 | 100.0 | 436.3 | 100.0 | 365.9 | 100.0 | 406.8 | 100.0 |

| corner | code | noise_uvrms (bench) | roles against onoise_total (%) | 1/f share of the power (%) |
|---|---|---:|---:|---:|
| tt | 7 | 404.5 | -0.000 | 1.4 |
| ss_hot | 11 | 436.3 | +0.000 | 1.7 |
| ss_cold | 11 | 365.9 | -0.000 | 1.6 |
| ff_cold | 3 | 406.8 | +0.000 | 1.1 |

Devices that fit no role: none.
