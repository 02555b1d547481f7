# model

Made by `make model`, finished 2026-12-23 07:40 UTC: the model bench at every corner on the configured netlist
(extracted time-variant transconductor, the other blocks' schematics). Each transistor figure is
one whole-circuit transient at the code of the model's amplitude peak. The agreement row asks for
at most 3 dB.

| corner | code | model THD (dBc) | THD (dBc) | agreement (dB) | row | model amplitude (dB) | amplitude (dB) | HD2 model / transistors (dBc) | HD3 | HD5 |
|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|
| tt | 8 | -54.48 | -55.92 | 1.44 | met | -0.026 | -0.134 | -84.96 / -89.50 | -54.50 / -55.93 | -81.08 / -85.27 |
| ss_hot | 12 | -60.57 | -60.89 | 0.32 | met | -0.272 | -0.133 | -79.21 / -87.09 | -60.68 / -60.91 | -82.18 / -86.79 |
| ss_cold | 11 | -54.93 | -55.42 | 0.49 | met | -0.115 | 0.033 | -77.28 / -78.82 | -54.97 / -55.45 | -88.26 / -86.47 |
| ff_cold | 4 | -49.41 | -51.82 | 2.41 | met | -0.072 | -0.316 | -89.93 / -80.67 | -49.41 / -51.83 | -85.86 / -88.20 |

Block parameters at the model's code:

- tt: model at code 8: f0 20.63 MHz, Q 5.266, gain 0.3817, fitted H at the tone 1.9699 against 1.9699 simulated, unit a3/a1 -2.221 /V^2 (HD3 -43.1 dB at 112 mV peak), buffer gain 0.9609, a3/a1 -0.007 /V^2, noise 411.0 uVrms
- ss_hot: model at code 12: f0 20.12 MHz, Q 5.223, gain 0.3848, fitted H at the tone 2.0177 against 2.0177 simulated, unit a3/a1 -0.818 /V^2 (HD3 -51.8 dB at 112 mV peak), buffer gain 0.9569, a3/a1 -0.023 /V^2, noise 441.2 uVrms
- ss_cold: model at code 11: f0 20.16 MHz, Q 5.244, gain 0.3828, fitted H at the tone 2.0161 against 2.0161 simulated, unit a3/a1 -1.772 /V^2 (HD3 -45.1 dB at 112 mV peak), buffer gain 0.9566, a3/a1 -0.024 /V^2, noise 376.0 uVrms
- ff_cold: model at code 4: f0 20.69 MHz, Q 5.235, gain 0.3769, fitted H at the tone 1.9243 against 1.9243 simulated, unit a3/a1 -4.359 /V^2 (HD3 -37.3 dB at 112 mV peak), buffer gain 0.9635, a3/a1 -0.004 /V^2, noise 413.1 uVrms
