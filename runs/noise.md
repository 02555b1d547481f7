# noise

Made by `make noise` (`python3 benches/noise_roles.py`) on 2026-12-21 23:44 UTC, which runs
`signoff sim signoff/locsine.toml noise --corner CORNER --schematic` at each corner.

Integrated differential output noise from 10 kHz to 200 MHz, an estimate from .noise of the
schematic with the clock stopped and the sequencer held at level 4 positive, at each corner's
code of largest gain at 20 MHz (the code that the trim chooses). Each device counts with its own
noise terms (channel, flicker, gate and series resistances of the MOS; body and end terms of the
resistors), added in power; the share is of the total noise power. Roles are read from the instance
paths, and a device that fits none is counted under other.

| role | tt (code 9) uVrms | share (%) | ss_hot (code 13) uVrms | share (%) | ss_cold (code 13) uVrms | share (%) | ff_cold (code 4) uVrms | share (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| unit pairs | 192.5 | 8.2 | 169.9 | 7.6 | 158.4 | 7.7 | 214.9 | 9.5 |
| unit tails | 132.4 | 3.9 | 136.5 | 4.9 | 123.1 | 4.6 | 112.3 | 2.6 |
| unit degeneration | 112.6 | 2.8 | 100.3 | 2.7 | 91.8 | 2.6 | 111.6 | 2.6 |
| returns | 260.3 | 15.0 | 245.0 | 15.8 | 225.4 | 15.5 | 262.6 | 14.1 |
| fold sinks | 400.3 | 35.5 | 360.1 | 34.2 | 341.6 | 35.7 | 416.8 | 35.6 |
| fold cascodes | 35.2 | 0.3 | 30.3 | 0.2 | 28.0 | 0.2 | 40.9 | 0.3 |
| fold loads | 354.7 | 27.9 | 318.6 | 26.8 | 293.7 | 26.4 | 378.2 | 29.3 |
| load cascodes | 16.6 | 0.1 | 22.1 | 0.1 | 15.0 | 0.1 | 18.2 | 0.1 |
| CMFB | 5.1 | 0.0 | 11.9 | 0.0 | 15.3 | 0.1 | 6.6 | 0.0 |
| bias | 1.8 | 0.0 | 8.2 | 0.0 | 9.8 | 0.0 | 2.1 | 0.0 |
| input transconductor pairs | 90.2 | 1.8 | 79.3 | 1.7 | 72.1 | 1.6 | 101.9 | 2.1 |
| input transconductor tails | 75.2 | 1.3 | 75.1 | 1.5 | 72.1 | 1.6 | 66.9 | 0.9 |
| input transconductor degeneration | 61.1 | 0.8 | 53.5 | 0.8 | 52.3 | 0.8 | 62.0 | 0.8 |
| input transconductor switches | 29.0 | 0.2 | 33.9 | 0.3 | 34.4 | 0.4 | 24.8 | 0.1 |
| input transconductor decoupling | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| integrator series resistors | 39.3 | 0.3 | 39.7 | 0.4 | 36.2 | 0.4 | 37.8 | 0.3 |
| integrating capacitors | 0.7 | 0.0 | 0.7 | 0.0 | 0.6 | 0.0 | 0.7 | 0.0 |
| buffer | 94.1 | 2.0 | 104.7 | 2.9 | 87.5 | 2.3 | 89.7 | 1.6 |
| sequencer | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| reference source resistors | 15.5 | 0.1 | 13.8 | 0.1 | 13.0 | 0.1 | 16.5 | 0.1 |
| other bench source resistors | 0.1 | 0.0 | 0.6 | 0.0 | 0.6 | 0.0 | 0.2 | 0.0 |
| sum of the roles | 672.0 | 100.0 | 615.6 | 100.0 | 572.0 | 100.0 | 698.6 | 100.0 |
| onoise_total | 672.0 | 100.0 | 615.6 | 100.0 | 572.0 | 100.0 | 698.6 | 100.0 |

| corner | code | noise_uvrms (bench) | roles against onoise_total (%) | 1/f share of the power (%) |
|---|---|---:|---:|---:|
| tt | 9 | 672.0 | +0.000 | 5.5 |
| ss_hot | 13 | 615.6 | -0.000 | 7.3 |
| ss_cold | 13 | 572.0 | +0.000 | 6.7 |
| ff_cold | 4 | 698.6 | +0.000 | 4.2 |

Devices that fit no role: none.
