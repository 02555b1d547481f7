# model

Made by `make model`, finished 2026-12-24 01:21 UTC: the model bench at every corner on the configured netlist
(extracted time-variant transconductor, the other blocks' schematics). Each transistor figure is
one whole-circuit transient at the code of the model's amplitude peak. The agreement row asks for
at most 3 dB.

| corner | code | model THD (dBc) | THD (dBc) | agreement (dB) | row | model amplitude (dB) | amplitude (dB) | HD2 model / transistors (dBc) | HD3 | HD5 |
|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|
| tt | 7 | -54.51 | -56.52 | 2.01 | met | -0.643 | -0.621 | -88.14 / -80.85 | -54.52 / -56.55 | -83.41 / -82.73 |
| ss_hot | 12 | -60.72 | -61.09 | 0.37 | met | -0.249 | -0.105 | -86.46 / -89.69 | -60.79 / -61.12 | -82.35 / -87.19 |
| ss_cold | 11 | -54.96 | -55.48 | 0.52 | met | -0.091 | 0.067 | -81.90 / -81.50 | -54.98 / -55.51 | -88.48 / -85.52 |
| ff_cold | 3 | -49.78 | -52.42 | 2.64 | met | -0.947 | -0.977 | -83.64 / -78.82 | -49.79 / -52.44 | -81.95 / -79.67 |

Block parameters at the model's code:

- tt: model at code 7: f0 19.95 MHz, Q 5.177, gain 0.3809, fitted H at the tone 1.9661 against 1.9666 simulated, unit a3/a1 -2.530 /V^2 (HD3 -42.0 dB at 112 mV peak), buffer gain 0.9609, a3/a1 -0.007 /V^2, noise 411.8 uVrms
- ss_hot: model at code 12: f0 20.10 MHz, Q 5.235, gain 0.3847, fitted H at the tone 2.0213 against 2.0214 simulated, unit a3/a1 -0.818 /V^2 (HD3 -51.8 dB at 112 mV peak), buffer gain 0.9569, a3/a1 -0.023 /V^2, noise 441.6 uVrms
- ss_cold: model at code 11: f0 20.15 MHz, Q 5.251, gain 0.3828, fitted H at the tone 2.0188 against 2.0189 simulated, unit a3/a1 -1.772 /V^2 (HD3 -45.1 dB at 112 mV peak), buffer gain 0.9566, a3/a1 -0.024 /V^2, noise 376.1 uVrms
- ff_cold: model at code 3: f0 20.10 MHz, Q 5.109, gain 0.3757, fitted H at the tone 1.9264 against 1.9264 simulated, unit a3/a1 -4.847 /V^2 (HD3 -36.4 dB at 112 mV peak), buffer gain 0.9635, a3/a1 -0.004 /V^2, noise 412.6 uVrms
