# op

Made by `python3 benches/blocks.py op` (make op) on 2026-12-23 09:15 UTC.

Least margin vds - vdss of each device over 200 ns of a whole-circuit transient at the corner's
trimmed code (schematic, sequencer running, reference pair 50.2 mV), so the signal peaks are
included. The aim is 50 mV. Switches, logic and the phase-lead gate capacitors with their charging
diodes are left out.

## tt (code 8, 500 to 700 ns)

13 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -55.3 |
| xdut.xfy.xmfp | 37.4 |
| xdut.xfy.xmfn | 37.4 |
| xdut.xfy.xmgn | 38.6 |
| xdut.xfy.xmgp | 38.6 |
| xdut.xfx.xmgp | 39.0 |
| xdut.xfx.xmgn | 39.1 |
| xdut.xfx.xmfp | 39.1 |
| xdut.xfx.xmfn | 39.1 |
| xdut.xfy.xmbn | 48.5 |
| xdut.xfy.xmbp | 48.5 |
| xdut.xfx.xmbp | 49.1 |
| xdut.xfx.xmbn | 49.2 |

## ss_hot (code 12, 500 to 700 ns)

130 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -92.6 |
| xdut.xfy.xmfn | 7.8 |
| xdut.xfy.xmfp | 7.8 |
| xdut.xfx.xmfp | 9.5 |
| xdut.xfx.xmfn | 9.6 |
| xdut.xgd0.xmtc | 11.6 |
| xdut.xgd1.xmtc | 11.6 |
| xdut.xgd2.xmtc | 11.6 |
| xdut.xgd3.xmtc | 11.6 |
| xdut.xgd4.xmtc | 11.6 |
| xdut.xgd5.xmtc | 11.6 |
| xdut.xgd6.xmtc | 11.6 |
| xdut.xgd7.xmtc | 11.6 |
| xdut.xgd8.xmtc | 11.6 |
| xdut.xgd9.xmtc | 11.6 |
| xdut.xgc0.xmtc | 11.7 |
| xdut.xgc1.xmtc | 11.7 |
| xdut.xgc2.xmtc | 11.7 |
| xdut.xgc3.xmtc | 11.7 |
| xdut.xgc4.xmtc | 11.7 |
| xdut.xgc5.xmtc | 11.7 |
| xdut.xgc6.xmtc | 11.7 |
| xdut.xgc7.xmtc | 11.7 |
| xdut.xgc8.xmtc | 11.7 |
| xdut.xgc9.xmtc | 11.7 |
| xdut.xgb0.xmtc | 11.8 |
| xdut.xgb1.xmtc | 11.8 |
| xdut.xtvt.xmt0c | 12.3 |
| xdut.xtvt.xmt1c | 12.8 |
| xdut.xtvt.xmt2c | 12.9 |
| xdut.xtvt.xmt3c | 13.4 |
| xdut.xfy.xmbn | 21.4 |
| xdut.xfy.xmbp | 21.4 |
| xdut.xfx.xmbp | 22.0 |
| xdut.xfx.xmbn | 22.0 |
| xdut.xfx.xmgn | 28.2 |
| xdut.xfx.xmgp | 28.2 |
| xdut.xfy.xmgn | 28.5 |
| xdut.xfy.xmgp | 28.5 |
| xdut.xfx.xmcn | 37.5 |
| xdut.xfx.xmcp | 37.5 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xfy.xmcp | 38.2 |
| xdut.xfy.xmcn | 38.2 |
| xdut.xgc0.xmp | 42.3 |
| xdut.xgc1.xmp | 42.3 |
| xdut.xgc2.xmp | 42.3 |
| xdut.xgc3.xmp | 42.3 |
| xdut.xgc4.xmp | 42.3 |
| xdut.xgc5.xmp | 42.3 |
| xdut.xgc6.xmp | 42.3 |
| xdut.xgc7.xmp | 42.3 |
| xdut.xgc8.xmp | 42.3 |
| xdut.xgc9.xmp | 42.3 |
| xdut.xgc0.xmn | 42.3 |
| xdut.xgc1.xmn | 42.3 |
| xdut.xgc2.xmn | 42.3 |
| xdut.xgc3.xmn | 42.3 |
| xdut.xgc4.xmn | 42.3 |
| xdut.xgc5.xmn | 42.3 |
| xdut.xgc6.xmn | 42.3 |
| xdut.xgc7.xmn | 42.3 |
| xdut.xgc8.xmn | 42.3 |
| xdut.xgc9.xmn | 42.3 |
| xdut.xgd0.xmn | 43.4 |
| xdut.xgd1.xmn | 43.4 |
| xdut.xgd2.xmn | 43.4 |
| xdut.xgd3.xmn | 43.4 |
| xdut.xgd4.xmn | 43.4 |
| xdut.xgd5.xmn | 43.4 |
| xdut.xgd6.xmn | 43.4 |
| xdut.xgd7.xmn | 43.4 |
| xdut.xgd8.xmn | 43.4 |
| xdut.xgd9.xmn | 43.4 |
| xdut.xgd0.xmp | 43.5 |
| xdut.xgd1.xmp | 43.5 |
| xdut.xgd2.xmp | 43.5 |
| xdut.xgd3.xmp | 43.5 |
| xdut.xgd4.xmp | 43.5 |
| xdut.xgd5.xmp | 43.5 |
| xdut.xgd6.xmp | 43.5 |
| xdut.xgd7.xmp | 43.5 |
| xdut.xgd8.xmp | 43.5 |
| xdut.xgd9.xmp | 43.5 |
| xdut.xgd0.xmtp | 43.8 |
| xdut.xgd1.xmtp | 43.8 |
| xdut.xgd2.xmtp | 43.8 |
| xdut.xgd3.xmtp | 43.8 |
| xdut.xgd4.xmtp | 43.8 |
| xdut.xgd5.xmtp | 43.8 |
| xdut.xgd6.xmtp | 43.8 |
| xdut.xgd7.xmtp | 43.8 |
| xdut.xgd8.xmtp | 43.8 |
| xdut.xgd9.xmtp | 43.8 |
| xdut.xgd0.xmtn | 43.8 |
| xdut.xgd1.xmtn | 43.8 |
| xdut.xgd2.xmtn | 43.8 |
| xdut.xgd3.xmtn | 43.8 |
| xdut.xgd4.xmtn | 43.8 |
| xdut.xgd5.xmtn | 43.8 |
| xdut.xgd6.xmtn | 43.8 |
| xdut.xgd7.xmtn | 43.8 |
| xdut.xgd8.xmtn | 43.8 |
| xdut.xgd9.xmtn | 43.8 |
| xdut.xgc0.xmtp | 44.0 |
| xdut.xgc1.xmtp | 44.0 |
| xdut.xgc2.xmtp | 44.0 |
| xdut.xgc3.xmtp | 44.0 |
| xdut.xgc4.xmtp | 44.0 |
| xdut.xgc5.xmtp | 44.0 |
| xdut.xgc6.xmtp | 44.0 |
| xdut.xgc7.xmtp | 44.0 |
| xdut.xgc8.xmtp | 44.0 |
| xdut.xgc9.xmtp | 44.0 |
| xdut.xgc0.xmtn | 44.0 |
| xdut.xgc1.xmtn | 44.0 |
| xdut.xgc2.xmtn | 44.0 |
| xdut.xgc3.xmtn | 44.0 |
| xdut.xgc4.xmtn | 44.0 |
| xdut.xgc5.xmtn | 44.0 |
| xdut.xgc6.xmtn | 44.0 |
| xdut.xgc7.xmtn | 44.0 |
| xdut.xgc8.xmtn | 44.0 |
| xdut.xgc9.xmtn | 44.0 |
| xdut.xgb0.xmtn | 44.1 |
| xdut.xgb1.xmtn | 44.1 |
| xdut.xgb0.xmtp | 44.1 |
| xdut.xgb1.xmtp | 44.1 |
| xdut.xtvt.xmt3p | 48.9 |
| xdut.xtvt.xmt3n | 48.9 |

## ss_cold (code 11, 500 to 700 ns)

5 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -77.7 |
| xdut.xfy.xmfp | 40.1 |
| xdut.xfy.xmfn | 40.1 |
| xdut.xfx.xmfn | 42.1 |
| xdut.xfx.xmfp | 42.1 |

## ff_cold (code 4, 500 to 700 ns)

57 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -12.6 |
| xdut.xgc0.xmn | 9.8 |
| xdut.xgc1.xmn | 9.8 |
| xdut.xgc2.xmn | 9.8 |
| xdut.xgc3.xmn | 9.8 |
| xdut.xgc4.xmn | 9.8 |
| xdut.xgc5.xmn | 9.8 |
| xdut.xgc6.xmn | 9.8 |
| xdut.xgc7.xmn | 9.8 |
| xdut.xgc8.xmn | 9.8 |
| xdut.xgc9.xmn | 9.8 |
| xdut.xgc0.xmp | 9.8 |
| xdut.xgc1.xmp | 9.8 |
| xdut.xgc2.xmp | 9.8 |
| xdut.xgc3.xmp | 9.8 |
| xdut.xgc4.xmp | 9.8 |
| xdut.xgc5.xmp | 9.8 |
| xdut.xgc6.xmp | 9.8 |
| xdut.xgc7.xmp | 9.8 |
| xdut.xgc8.xmp | 9.8 |
| xdut.xgc9.xmp | 9.8 |
| xdut.xgd0.xmn | 10.8 |
| xdut.xgd1.xmn | 10.8 |
| xdut.xgd2.xmn | 10.8 |
| xdut.xgd3.xmn | 10.8 |
| xdut.xgd4.xmn | 10.8 |
| xdut.xgd5.xmn | 10.8 |
| xdut.xgd6.xmn | 10.8 |
| xdut.xgd7.xmn | 10.8 |
| xdut.xgd8.xmn | 10.8 |
| xdut.xgd9.xmn | 10.8 |
| xdut.xgd0.xmp | 10.8 |
| xdut.xgd1.xmp | 10.8 |
| xdut.xgd2.xmp | 10.8 |
| xdut.xgd3.xmp | 10.8 |
| xdut.xgd4.xmp | 10.8 |
| xdut.xgd5.xmp | 10.8 |
| xdut.xgd6.xmp | 10.8 |
| xdut.xgd7.xmp | 10.8 |
| xdut.xgd8.xmp | 10.8 |
| xdut.xgd9.xmp | 10.8 |
| xdut.xgb0.xmp | 24.1 |
| xdut.xgb1.xmp | 24.1 |
| xdut.xgb0.xmn | 24.1 |
| xdut.xgb1.xmn | 24.1 |
| xdut.xtvt.xmn0 | 28.1 |
| xdut.xtvt.xmp0 | 28.1 |
| xdut.xtvt.xmn1 | 29.3 |
| xdut.xtvt.xmp1 | 29.4 |
| xdut.xtvt.xmn2 | 31.9 |
| xdut.xtvt.xmp2 | 32.3 |
| xdut.xtvt.xmn3 | 37.1 |
| xdut.xtvt.xmp3 | 37.2 |
| xdut.xfx.xmgn | 44.8 |
| xdut.xfx.xmgp | 44.8 |
| xdut.xfy.xmgp | 44.9 |
| xdut.xfy.xmgn | 44.9 |

## Supply current by block, tt (code 8)

From vdda at the operating point with the sequencer outputs held at level 4: 652.1 uA in all
(0.783 mW), of which 10.0 uA is the bench's reference current
into iref. The sequencer's own supply, vddd, is not counted.

| block | current (uA) | share (%) |
|---|---:|---:|
| bias | 122.9 | 18.8 |
| input transconductor | 26.0 | 4.0 |
| units | 147.6 | 22.6 |
| fold stages | 105.4 | 16.2 |
| common-mode loops | 65.8 | 10.1 |
| buffer | 174.3 | 26.7 |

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
| tt_slowpassives | 0.174 |
| tt_fastpassives | 0.144 |
| sf_hot | 0.189 |
| fs_hot | 0.190 |
