# op

Made by `python3 benches/blocks.py op` (make op) on 2026-12-24 01:41 UTC.

Least margin vds - vdss of each device over 200 ns of a whole-circuit transient at the corner's
trimmed code (schematic, sequencer running, reference pair 50.2 mV), so the signal peaks are
included. The aim is 50 mV. Switches, logic and the phase-lead gate capacitors with their charging
diodes are left out.

## tt (code 8, 500 to 700 ns)

13 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -61.1 |
| xdut.xfy.xmgn | 29.3 |
| xdut.xfy.xmgp | 29.3 |
| xdut.xfx.xmgp | 29.6 |
| xdut.xfx.xmgn | 29.6 |
| xdut.xfy.xmfp | 37.5 |
| xdut.xfy.xmfn | 37.5 |
| xdut.xfx.xmfp | 39.3 |
| xdut.xfx.xmfn | 39.3 |
| xdut.xfy.xmbp | 48.6 |
| xdut.xfy.xmbn | 48.6 |
| xdut.xfx.xmbp | 49.3 |
| xdut.xfx.xmbn | 49.3 |

## ss_hot (code 12, 500 to 700 ns)

134 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -85.9 |
| xdut.xgd0.xmtc | 7.3 |
| xdut.xgd1.xmtc | 7.3 |
| xdut.xgd2.xmtc | 7.3 |
| xdut.xgd3.xmtc | 7.3 |
| xdut.xgd4.xmtc | 7.3 |
| xdut.xgd5.xmtc | 7.3 |
| xdut.xgd6.xmtc | 7.3 |
| xdut.xgd7.xmtc | 7.3 |
| xdut.xgd8.xmtc | 7.3 |
| xdut.xgd9.xmtc | 7.3 |
| xdut.xgc0.xmtc | 7.6 |
| xdut.xgc1.xmtc | 7.6 |
| xdut.xgc2.xmtc | 7.6 |
| xdut.xgc3.xmtc | 7.6 |
| xdut.xgc4.xmtc | 7.6 |
| xdut.xgc5.xmtc | 7.6 |
| xdut.xgc6.xmtc | 7.6 |
| xdut.xgc7.xmtc | 7.6 |
| xdut.xgc8.xmtc | 7.6 |
| xdut.xgc9.xmtc | 7.6 |
| xdut.xgb0.xmtc | 7.7 |
| xdut.xgb1.xmtc | 7.7 |
| xdut.xfy.xmfn | 8.5 |
| xdut.xfy.xmfp | 8.6 |
| xdut.xtvt.xmt1c | 8.7 |
| xdut.xtvt.xmt2c | 8.7 |
| xdut.xtvt.xmt3c | 9.1 |
| xdut.xtvt.xmt0c | 9.4 |
| xdut.xfx.xmfp | 10.6 |
| xdut.xfx.xmfn | 10.6 |
| xdut.xfy.xmbn | 21.9 |
| xdut.xfy.xmbp | 21.9 |
| xdut.xfx.xmbp | 22.5 |
| xdut.xfx.xmbn | 22.5 |
| xdut.xfx.xmgn | 29.0 |
| xdut.xfx.xmgp | 29.0 |
| xdut.xfy.xmgn | 29.5 |
| xdut.xfy.xmgp | 29.5 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xgd0.xmtp | 39.5 |
| xdut.xgd1.xmtp | 39.5 |
| xdut.xgd2.xmtp | 39.5 |
| xdut.xgd3.xmtp | 39.5 |
| xdut.xgd4.xmtp | 39.5 |
| xdut.xgd5.xmtp | 39.5 |
| xdut.xgd6.xmtp | 39.5 |
| xdut.xgd7.xmtp | 39.5 |
| xdut.xgd8.xmtp | 39.5 |
| xdut.xgd9.xmtp | 39.5 |
| xdut.xgd0.xmtn | 39.5 |
| xdut.xgd1.xmtn | 39.5 |
| xdut.xgd2.xmtn | 39.5 |
| xdut.xgd3.xmtn | 39.5 |
| xdut.xgd4.xmtn | 39.5 |
| xdut.xgd5.xmtn | 39.5 |
| xdut.xgd6.xmtn | 39.5 |
| xdut.xgd7.xmtn | 39.5 |
| xdut.xgd8.xmtn | 39.5 |
| xdut.xgd9.xmtn | 39.5 |
| xdut.xgc0.xmtp | 39.5 |
| xdut.xgc1.xmtp | 39.5 |
| xdut.xgc2.xmtp | 39.5 |
| xdut.xgc3.xmtp | 39.5 |
| xdut.xgc4.xmtp | 39.5 |
| xdut.xgc5.xmtp | 39.5 |
| xdut.xgc6.xmtp | 39.5 |
| xdut.xgc7.xmtp | 39.5 |
| xdut.xgc8.xmtp | 39.5 |
| xdut.xgc9.xmtp | 39.5 |
| xdut.xgc0.xmtn | 39.5 |
| xdut.xgc1.xmtn | 39.5 |
| xdut.xgc2.xmtn | 39.5 |
| xdut.xgc3.xmtn | 39.5 |
| xdut.xgc4.xmtn | 39.5 |
| xdut.xgc5.xmtn | 39.5 |
| xdut.xgc6.xmtn | 39.5 |
| xdut.xgc7.xmtn | 39.5 |
| xdut.xgc8.xmtn | 39.5 |
| xdut.xgc9.xmtn | 39.5 |
| xdut.xgb0.xmtn | 39.5 |
| xdut.xgb1.xmtn | 39.5 |
| xdut.xgb0.xmtp | 39.5 |
| xdut.xgb1.xmtp | 39.5 |
| xdut.xgc0.xmp | 41.1 |
| xdut.xgc1.xmp | 41.1 |
| xdut.xgc2.xmp | 41.1 |
| xdut.xgc3.xmp | 41.1 |
| xdut.xgc4.xmp | 41.1 |
| xdut.xgc5.xmp | 41.1 |
| xdut.xgc6.xmp | 41.1 |
| xdut.xgc7.xmp | 41.1 |
| xdut.xgc8.xmp | 41.1 |
| xdut.xgc9.xmp | 41.1 |
| xdut.xgc0.xmn | 41.1 |
| xdut.xgc1.xmn | 41.1 |
| xdut.xgc2.xmn | 41.1 |
| xdut.xgc3.xmn | 41.1 |
| xdut.xgc4.xmn | 41.1 |
| xdut.xgc5.xmn | 41.1 |
| xdut.xgc6.xmn | 41.1 |
| xdut.xgc7.xmn | 41.1 |
| xdut.xgc8.xmn | 41.1 |
| xdut.xgc9.xmn | 41.1 |
| xdut.xfx.xmcn | 41.6 |
| xdut.xfx.xmcp | 41.6 |
| xdut.xgd0.xmp | 42.1 |
| xdut.xgd1.xmp | 42.1 |
| xdut.xgd2.xmp | 42.1 |
| xdut.xgd3.xmp | 42.1 |
| xdut.xgd4.xmp | 42.1 |
| xdut.xgd5.xmp | 42.1 |
| xdut.xgd6.xmp | 42.1 |
| xdut.xgd7.xmp | 42.1 |
| xdut.xgd8.xmp | 42.1 |
| xdut.xgd9.xmp | 42.1 |
| xdut.xgd0.xmn | 42.2 |
| xdut.xgd1.xmn | 42.2 |
| xdut.xgd2.xmn | 42.2 |
| xdut.xgd3.xmn | 42.2 |
| xdut.xgd4.xmn | 42.2 |
| xdut.xgd5.xmn | 42.2 |
| xdut.xgd6.xmn | 42.2 |
| xdut.xgd7.xmn | 42.2 |
| xdut.xgd8.xmn | 42.2 |
| xdut.xgd9.xmn | 42.2 |
| xdut.xfy.xmcp | 42.4 |
| xdut.xfy.xmcn | 42.4 |
| xdut.xtvt.xmt3p | 48.1 |
| xdut.xtvt.xmt3n | 48.1 |
| xdut.xtvt.xmt1n | 49.2 |
| xdut.xtvt.xmn3 | 49.7 |
| xdut.xtvt.xmt0p | 49.9 |
| xdut.xtvt.xmt2n | 49.9 |

## ss_cold (code 11, 500 to 700 ns)

5 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -70.0 |
| xdut.xfy.xmfp | 40.5 |
| xdut.xfy.xmfn | 40.5 |
| xdut.xfx.xmfn | 42.8 |
| xdut.xfx.xmfp | 42.8 |

## ff_cold (code 3, 500 to 700 ns)

45 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -42.1 |
| xdut.xfx.xmgp | 17.0 |
| xdut.xfx.xmgn | 17.0 |
| xdut.xfy.xmgp | 18.5 |
| xdut.xfy.xmgn | 18.5 |
| xdut.xgc0.xmn | 39.1 |
| xdut.xgc1.xmn | 39.1 |
| xdut.xgc2.xmn | 39.1 |
| xdut.xgc3.xmn | 39.1 |
| xdut.xgc4.xmn | 39.1 |
| xdut.xgc5.xmn | 39.1 |
| xdut.xgc6.xmn | 39.1 |
| xdut.xgc7.xmn | 39.1 |
| xdut.xgc8.xmn | 39.1 |
| xdut.xgc9.xmn | 39.1 |
| xdut.xgc0.xmp | 39.1 |
| xdut.xgc1.xmp | 39.1 |
| xdut.xgc2.xmp | 39.1 |
| xdut.xgc3.xmp | 39.1 |
| xdut.xgc4.xmp | 39.1 |
| xdut.xgc5.xmp | 39.1 |
| xdut.xgc6.xmp | 39.1 |
| xdut.xgc7.xmp | 39.1 |
| xdut.xgc8.xmp | 39.1 |
| xdut.xgc9.xmp | 39.1 |
| xdut.xgd0.xmn | 40.0 |
| xdut.xgd1.xmn | 40.0 |
| xdut.xgd2.xmn | 40.0 |
| xdut.xgd3.xmn | 40.0 |
| xdut.xgd4.xmn | 40.0 |
| xdut.xgd5.xmn | 40.0 |
| xdut.xgd6.xmn | 40.0 |
| xdut.xgd7.xmn | 40.0 |
| xdut.xgd8.xmn | 40.0 |
| xdut.xgd9.xmn | 40.0 |
| xdut.xgd0.xmp | 40.0 |
| xdut.xgd1.xmp | 40.0 |
| xdut.xgd2.xmp | 40.0 |
| xdut.xgd3.xmp | 40.0 |
| xdut.xgd4.xmp | 40.0 |
| xdut.xgd5.xmp | 40.0 |
| xdut.xgd6.xmp | 40.0 |
| xdut.xgd7.xmp | 40.0 |
| xdut.xgd8.xmp | 40.0 |
| xdut.xgd9.xmp | 40.0 |

## Supply current by block, tt (code 8)

From vdda at the operating point with the sequencer outputs held at level 4: 648.1 uA in all
(0.778 mW), of which 10.0 uA is the bench's reference current
into iref. The sequencer's own supply, vddd, is not counted.

| block | current (uA) | share (%) |
|---|---:|---:|
| bias | 119.0 | 18.4 |
| input transconductor | 26.0 | 4.0 |
| units | 147.6 | 22.8 |
| fold stages | 105.4 | 16.3 |
| common-mode loops | 65.8 | 10.2 |
| buffer | 174.1 | 26.9 |

## Return degeneration at code 15

The largest drop over the four returns' rppd at the operating point at code 15, sequencer held at
level 4. The aim is at most 0.2 V with slow passives.

| corner | drop (V) |
|---|---|
| tt | 0.159 |
| ss_hot | 0.198 |
| ss_cold | 0.147 |
| ff_cold | 0.144 |
| ss_cold_fastpassives | 0.121 |
| ff_hot_slowpassives | 0.217 |
| ss_hot_fastpassives | 0.164 |
| tt_slowpassives | 0.173 |
| tt_fastpassives | 0.144 |
| sf_hot | 0.189 |
| fs_hot | 0.191 |
| ff_hot_highsupply | 0.187 |
| tt_hot_highsupply | 0.199 |
| ss_hot_highsupply | 0.209 |

## Current into vcm

The current that the fold-node divider returns into the vcm pin at the operating point at code 8,
sequencer held at level 4, from the bench's source through 1 kohm.

| corner | current (uA) |
|---|---|
| tt | 4.47 |
| ss_hot | 4.62 |
| ss_cold | 4.47 |
| ff_cold | 4.36 |
| ss_cold_fastpassives | 5.13 |
| ff_hot_slowpassives | 3.77 |
| ss_hot_fastpassives | 5.26 |
| tt_slowpassives | 4.21 |
| tt_fastpassives | 4.78 |
| sf_hot | 4.17 |
| fs_hot | 4.66 |
| ff_hot_highsupply | 4.53 |
| tt_hot_highsupply | 4.74 |
| ss_hot_highsupply | 4.93 |
