# gm

Made by `python3 benches/blocks.py gm` (make gm) on 2026-12-22 07:16 UTC.

One unit transconductor (8 cells) with the bias block, outputs held at 0.63 V, schematic. Gu is
the current into one output per volt of differential input; alpha = d ln Gu / d ln I between
neighbouring codes; HD3 at 112 mV peak differential input.

| corner | trimmed code | tail (uA) | Gu (uS) | alpha | HD3 (dB) |
|---|---|---|---|---|---|
| tt | 7 | 3.06 | 13.41 | 0.423 | -41.9 |
| ss_hot | 12 | 5.36 | 14.54 | 0.390 | -51.2 |
| ss_cold | 11 | 3.59 | 14.41 | 0.384 | -44.8 |
| ff_cold | 3 | 2.18 | 12.38 | 0.473 | -35.8 |
