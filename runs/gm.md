# gm

Made by `python3 benches/blocks.py gm` (make gm) on 2026-12-23 23:52 UTC.

One unit transconductor (8 cells) with the bias block, outputs held at 0.63 V, schematic. Gu is
the current into one output per volt of differential input; the side current is one pair device's at
balance; alpha = d ln Gu / d ln I between neighbouring codes; HD3 at 112 mV peak differential input.

| corner | trimmed code | side current (uA) | Gu (uS) | alpha | HD3 (dB) |
|---|---|---|---|---|---|
| tt | 8 | 3.36 | 13.88 | 0.408 | -43.2 |
| ss_hot | 12 | 5.44 | 14.50 | 0.368 | -51.9 |
| ss_cold | 11 | 3.64 | 14.41 | 0.374 | -45.2 |
| ff_cold | 3 | 2.26 | 12.57 | 0.466 | -36.2 |
