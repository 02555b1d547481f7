# model

Made by `make model`, finished 2026-12-22 21:41 UTC: the model bench at every corner on the configured netlist
(extracted time-variant transconductor, the other blocks' schematics). Each transistor figure is
one whole-circuit transient at the code of the model's amplitude peak. The agreement row asks for
at most 3 dB.

| corner | code | model THD (dBc) | THD (dBc) | agreement (dB) | row | model amplitude (dB) | amplitude (dB) | HD2 model / transistors (dBc) | HD3 | HD5 |
|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|
| tt | 7 | -53.40 | -54.42 | 1.02 | met | -0.011 | 0.039 | -82.70 / -86.79 | -53.41 / -54.42 | -82.77 / -88.59 |
| ss_hot | 11 | -62.13 | -61.80 | 0.33 | met | -0.407 | -0.285 | -78.43 / -77.49 | -62.32 / -61.96 | -81.75 / -84.06 |
| ss_cold | 11 | -55.27 | -55.95 | 0.68 | met | -0.035 | 0.083 | -75.62 / -80.08 | -55.33 / -55.98 | -80.27 / -81.64 |
| ff_cold | 3 | -48.45 | -49.91 | 1.46 | met | -0.441 | -0.379 | -85.15 / -88.40 | -48.46 / -49.92 | -82.15 / -79.71 |

Block parameters at the model's code:

- tt: model at code 7: f0 20.43 MHz, Q 5.009, gain 0.3795, fitted H at the tone 1.8993 against 1.8980 simulated, unit a3/a1 -2.573 /V^2 (HD3 -41.9 dB at 112 mV peak), buffer gain 0.9572, a3/a1 -0.015 /V^2, noise 412.5 uVrms
- ss_hot: model at code 11: f0 19.95 MHz, Q 4.969, gain 0.3835, fitted H at the tone 1.9000 against 1.9005 simulated, unit a3/a1 -1.000 /V^2 (HD3 -50.1 dB at 112 mV peak), buffer gain 0.9482, a3/a1 -0.120 /V^2, noise 443.3 uVrms
- ss_cold: model at code 11: f0 20.57 MHz, Q 4.947, gain 0.3812, fitted H at the tone 1.8689 against 1.8688 simulated, unit a3/a1 -1.854 /V^2 (HD3 -44.7 dB at 112 mV peak), buffer gain 0.9491, a3/a1 -0.087 /V^2, noise 372.9 uVrms
- ff_cold: model at code 3: f0 20.35 MHz, Q 4.978, gain 0.3733, fitted H at the tone 1.8631 against 1.8629 simulated, unit a3/a1 -5.093 /V^2 (HD3 -35.9 dB at 112 mV peak), buffer gain 0.9611, a3/a1 -0.006 /V^2, noise 415.0 uVrms
