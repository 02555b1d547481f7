# crossings

Made by `python3 benches/blocks.py crossings` (make crossings) on 2026-12-22 06:39 UTC.

The shortest block benches at the crossings that the ranges allow: slow transistors cold with
fast passives, fast transistors hot at 1.14 V with slow passives, slow transistors hot with fast
passives, and typical transistors with slow and with fast passives. Schematic.

## ac


| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain | gain x | gain y | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | yes | 20.05 | 5.038 | +0.8 | 1.782 | 0.948 | 450 | 295 | -2.5 | +4.8 |
| ff_hot_slowpassives | 13 | yes | 20.50 | 5.084 | +1.7 | 1.810 | 0.956 | 39 | 48 | +22.6 | +14.3 |
| ss_hot_fastpassives | 6 | yes | 20.24 | 5.187 | +3.7 | 1.861 | 0.948 | 254 | 192 | -9.5 | -2.8 |
| tt_slowpassives | 10 | yes | 20.23 | 4.572 | -8.6 | 1.668 | 0.957 | 488 | 291 | -5.1 | -0.4 |
| tt_fastpassives | 4 | yes | 19.96 | 4.899 | -2.0 | 1.761 | 0.957 | 365 | 257 | -7.3 | -1.5 |

## gm

| corner | trimmed code | tail (uA) | Gu (uS) | alpha | HD3 (dB) |
|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | 2.13 | 12.31 | 0.470 | -36.1 |
| ff_hot_slowpassives | 13 | 6.55 | 15.08 | 0.386 | -49.0 |
| ss_hot_fastpassives | 6 | 3.18 | 12.46 | 0.464 | -43.1 |
| tt_slowpassives | 10 | 3.98 | 14.39 | 0.378 | -46.3 |
| tt_fastpassives | 4 | 2.35 | 12.30 | 0.471 | -37.7 |

## op

## ss_cold_fastpassives (code 5, 500 to 700 ns)

2 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbuf.xmsn | 37.2 |
| xdut.xbuf.xmsp | 37.2 |
| xdut.xgc0.xmn | 52.8 |
| xdut.xgc1.xmn | 52.8 |
| xdut.xgc2.xmn | 52.8 |

## ff_hot_slowpassives (code 13, 500 to 700 ns)

75 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xmryp | -110.7 |
| xdut.xmryn | -110.6 |
| xdut.xmrxp | -105.9 |
| xdut.xmrxn | -105.9 |
| xdut.xfx.xmgn | -96.5 |
| xdut.xfx.xmgp | -96.5 |
| xdut.xfy.xmgn | -91.9 |
| xdut.xfy.xmgp | -91.8 |
| xdut.xfx.xmfp | -37.7 |
| xdut.xfx.xmfn | -37.7 |
| xdut.xbias.xmn5 | -34.6 |
| xdut.xcx.xmsa | -34.3 |
| xdut.xfy.xmfp | -33.1 |
| xdut.xfy.xmfn | -33.1 |
| xdut.xcx.xma | -29.8 |
| xdut.xbias.xmn6d | -27.0 |
| xdut.xfx.xmbp | -24.0 |
| xdut.xfx.xmbn | -24.0 |
| xdut.xfy.xmbp | -22.6 |
| xdut.xfy.xmbn | -22.6 |
| xdut.xcy.xmsa | -16.1 |
| xdut.xcy.xma | -14.2 |
| xdut.xbias.xmn6c | 2.6 |
| xdut.xcy.xmd | 24.7 |
| xdut.xcx.xmd | 31.5 |
| xdut.xgd0.xmn | 31.9 |
| xdut.xgd1.xmn | 31.9 |
| xdut.xgd2.xmn | 31.9 |
| xdut.xgd3.xmn | 31.9 |
| xdut.xgd4.xmn | 31.9 |
| xdut.xgd5.xmn | 31.9 |
| xdut.xgd6.xmn | 31.9 |
| xdut.xgd7.xmn | 31.9 |
| xdut.xgd8.xmn | 31.9 |
| xdut.xgd9.xmn | 31.9 |
| xdut.xgd0.xmp | 31.9 |
| xdut.xgd1.xmp | 31.9 |
| xdut.xgd2.xmp | 31.9 |
| xdut.xgd3.xmp | 31.9 |
| xdut.xgd4.xmp | 31.9 |
| xdut.xgd5.xmp | 31.9 |
| xdut.xgd6.xmp | 31.9 |
| xdut.xgd7.xmp | 31.9 |
| xdut.xgd8.xmp | 31.9 |
| xdut.xgd9.xmp | 31.9 |
| xdut.xcy.xms | 34.0 |
| xdut.xtvt.xmn1 | 35.9 |
| xdut.xtvt.xmp0 | 36.0 |
| xdut.xtvt.xmn0 | 36.0 |
| xdut.xtvt.xmp1 | 36.1 |
| xdut.xtvt.xmn2 | 37.9 |
| xdut.xtvt.xmp2 | 38.0 |
| xdut.xcx.xms | 43.6 |
| xdut.xgc0.xmp | 44.0 |
| xdut.xgc1.xmp | 44.0 |
| xdut.xgc2.xmp | 44.0 |
| xdut.xgc3.xmp | 44.0 |
| xdut.xgc4.xmp | 44.0 |
| xdut.xgc5.xmp | 44.0 |
| xdut.xgc6.xmp | 44.0 |
| xdut.xgc7.xmp | 44.0 |
| xdut.xgc8.xmp | 44.0 |
| xdut.xgc9.xmp | 44.0 |
| xdut.xgc0.xmn | 44.1 |
| xdut.xgc1.xmn | 44.1 |
| xdut.xgc2.xmn | 44.1 |
| xdut.xgc3.xmn | 44.1 |
| xdut.xgc4.xmn | 44.1 |
| xdut.xgc5.xmn | 44.1 |
| xdut.xgc6.xmn | 44.1 |
| xdut.xgc7.xmn | 44.1 |
| xdut.xgc8.xmn | 44.1 |
| xdut.xgc9.xmn | 44.1 |
| xdut.xtvt.xmp3 | 45.6 |
| xdut.xtvt.xmn3 | 45.7 |

## ss_hot_fastpassives (code 6, 500 to 700 ns)

74 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgn | 5.4 |
| xdut.xfy.xmgp | 5.4 |
| xdut.xgc0.xmp | 6.1 |
| xdut.xgc1.xmp | 6.1 |
| xdut.xgc2.xmp | 6.1 |
| xdut.xgc3.xmp | 6.1 |
| xdut.xgc4.xmp | 6.1 |
| xdut.xgc5.xmp | 6.1 |
| xdut.xgc6.xmp | 6.1 |
| xdut.xgc7.xmp | 6.1 |
| xdut.xgc8.xmp | 6.1 |
| xdut.xgc9.xmp | 6.1 |
| xdut.xgc0.xmn | 6.2 |
| xdut.xgc1.xmn | 6.2 |
| xdut.xgc2.xmn | 6.2 |
| xdut.xgc3.xmn | 6.2 |
| xdut.xgc4.xmn | 6.2 |
| xdut.xgc5.xmn | 6.2 |
| xdut.xgc6.xmn | 6.2 |
| xdut.xgc7.xmn | 6.2 |
| xdut.xgc8.xmn | 6.2 |
| xdut.xgc9.xmn | 6.2 |
| xdut.xfx.xmcp | 6.9 |
| xdut.xfx.xmcn | 6.9 |
| xdut.xfx.xmgn | 11.2 |
| xdut.xfx.xmgp | 11.2 |
| xdut.xgd0.xmp | 14.3 |
| xdut.xgd1.xmp | 14.3 |
| xdut.xgd2.xmp | 14.3 |
| xdut.xgd3.xmp | 14.3 |
| xdut.xgd4.xmp | 14.3 |
| xdut.xgd5.xmp | 14.3 |
| xdut.xgd6.xmp | 14.3 |
| xdut.xgd7.xmp | 14.3 |
| xdut.xgd8.xmp | 14.3 |
| xdut.xgd9.xmp | 14.3 |
| xdut.xfy.xmcp | 14.3 |
| xdut.xgd0.xmn | 14.3 |
| xdut.xgd1.xmn | 14.3 |
| xdut.xgd2.xmn | 14.3 |
| xdut.xgd3.xmn | 14.3 |
| xdut.xgd4.xmn | 14.3 |
| xdut.xgd5.xmn | 14.3 |
| xdut.xgd6.xmn | 14.3 |
| xdut.xgd7.xmn | 14.3 |
| xdut.xgd8.xmn | 14.3 |
| xdut.xgd9.xmn | 14.3 |
| xdut.xfy.xmcn | 14.3 |
| xdut.xgb0.xmp | 25.7 |
| xdut.xgb1.xmp | 25.7 |
| xdut.xgb0.xmn | 25.7 |
| xdut.xgb1.xmn | 25.7 |
| xdut.xbuf.xmsn | 28.5 |
| xdut.xbuf.xmsp | 28.5 |
| xdut.xfy.xmfn | 28.9 |
| xdut.xfy.xmfp | 29.0 |
| xdut.xfx.xmfp | 31.8 |
| xdut.xfy.xmbp | 31.8 |
| xdut.xfy.xmbn | 31.9 |
| xdut.xfx.xmfn | 31.9 |
| xdut.xfx.xmbp | 32.4 |
| xdut.xfx.xmbn | 32.4 |
| xdut.xbias.xmn6d | 32.5 |
| xdut.xtvt.xmn3 | 35.2 |
| xdut.xtvt.xmn0 | 37.5 |
| xdut.xtvt.xmp0 | 37.6 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xtvt.xmn1 | 38.9 |
| xdut.xtvt.xmp1 | 39.1 |
| xdut.xtvt.xmn2 | 42.6 |
| xdut.xtvt.xmp2 | 43.2 |
| xdut.xtvt.xmp3 | 45.6 |
| xdut.xcy.xmta | 47.8 |
| xdut.xcy.xmtb | 47.8 |

## tt_slowpassives (code 10, 500 to 700 ns)

46 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgp | 32.7 |
| xdut.xfy.xmgn | 32.8 |
| xdut.xfx.xmgp | 37.4 |
| xdut.xfx.xmgn | 37.4 |
| xdut.xgc0.xmp | 38.6 |
| xdut.xgc1.xmp | 38.6 |
| xdut.xgc2.xmp | 38.6 |
| xdut.xgc3.xmp | 38.6 |
| xdut.xgc4.xmp | 38.6 |
| xdut.xgc5.xmp | 38.6 |
| xdut.xgc6.xmp | 38.6 |
| xdut.xgc7.xmp | 38.6 |
| xdut.xgc8.xmp | 38.6 |
| xdut.xgc9.xmp | 38.6 |
| xdut.xgc0.xmn | 38.6 |
| xdut.xgc1.xmn | 38.6 |
| xdut.xgc2.xmn | 38.6 |
| xdut.xgc3.xmn | 38.6 |
| xdut.xgc4.xmn | 38.6 |
| xdut.xgc5.xmn | 38.6 |
| xdut.xgc6.xmn | 38.6 |
| xdut.xgc7.xmn | 38.6 |
| xdut.xgc8.xmn | 38.6 |
| xdut.xgc9.xmn | 38.6 |
| xdut.xgd0.xmn | 43.7 |
| xdut.xgd1.xmn | 43.7 |
| xdut.xgd2.xmn | 43.7 |
| xdut.xgd3.xmn | 43.7 |
| xdut.xgd4.xmn | 43.7 |
| xdut.xgd5.xmn | 43.7 |
| xdut.xgd6.xmn | 43.7 |
| xdut.xgd7.xmn | 43.7 |
| xdut.xgd8.xmn | 43.7 |
| xdut.xgd9.xmn | 43.7 |
| xdut.xgd0.xmp | 43.8 |
| xdut.xgd1.xmp | 43.8 |
| xdut.xgd2.xmp | 43.8 |
| xdut.xgd3.xmp | 43.8 |
| xdut.xgd4.xmp | 43.8 |
| xdut.xgd5.xmp | 43.8 |
| xdut.xgd6.xmp | 43.8 |
| xdut.xgd7.xmp | 43.8 |
| xdut.xgd8.xmp | 43.8 |
| xdut.xgd9.xmp | 43.8 |
| xdut.xfy.xmfn | 48.2 |
| xdut.xfy.xmfp | 48.2 |

## tt_fastpassives (code 4, 500 to 700 ns)

54 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xgc0.xmn | 22.2 |
| xdut.xgc1.xmn | 22.2 |
| xdut.xgc2.xmn | 22.2 |
| xdut.xgc3.xmn | 22.2 |
| xdut.xgc4.xmn | 22.2 |
| xdut.xgc5.xmn | 22.2 |
| xdut.xgc6.xmn | 22.2 |
| xdut.xgc7.xmn | 22.2 |
| xdut.xgc8.xmn | 22.2 |
| xdut.xgc9.xmn | 22.2 |
| xdut.xgc0.xmp | 22.2 |
| xdut.xgc1.xmp | 22.2 |
| xdut.xgc2.xmp | 22.2 |
| xdut.xgc3.xmp | 22.2 |
| xdut.xgc4.xmp | 22.2 |
| xdut.xgc5.xmp | 22.2 |
| xdut.xgc6.xmp | 22.2 |
| xdut.xgc7.xmp | 22.2 |
| xdut.xgc8.xmp | 22.2 |
| xdut.xgc9.xmp | 22.2 |
| xdut.xgd0.xmn | 29.6 |
| xdut.xgd1.xmn | 29.6 |
| xdut.xgd2.xmn | 29.6 |
| xdut.xgd3.xmn | 29.6 |
| xdut.xgd4.xmn | 29.6 |
| xdut.xgd5.xmn | 29.6 |
| xdut.xgd6.xmn | 29.6 |
| xdut.xgd7.xmn | 29.6 |
| xdut.xgd8.xmn | 29.6 |
| xdut.xgd9.xmn | 29.6 |
| xdut.xgd0.xmp | 29.6 |
| xdut.xgd1.xmp | 29.6 |
| xdut.xgd2.xmp | 29.6 |
| xdut.xgd3.xmp | 29.6 |
| xdut.xgd4.xmp | 29.6 |
| xdut.xgd5.xmp | 29.6 |
| xdut.xgd6.xmp | 29.6 |
| xdut.xgd7.xmp | 29.6 |
| xdut.xgd8.xmp | 29.6 |
| xdut.xgd9.xmp | 29.6 |
| xdut.xfy.xmgn | 32.5 |
| xdut.xfy.xmgp | 32.5 |
| xdut.xfx.xmgp | 36.4 |
| xdut.xfx.xmgn | 36.5 |
| xdut.xgb0.xmp | 39.8 |
| xdut.xgb1.xmp | 39.8 |
| xdut.xgb0.xmn | 39.8 |
| xdut.xgb1.xmn | 39.8 |
| xdut.xtvt.xmn0 | 43.1 |
| xdut.xtvt.xmp0 | 47.8 |
| xdut.xtvt.xmn1 | 48.5 |
| xdut.xtvt.xmp1 | 48.8 |
| xdut.xfy.xmfn | 48.9 |
| xdut.xfy.xmfp | 48.9 |

