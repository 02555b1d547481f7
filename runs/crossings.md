# crossings

Made by `python3 benches/blocks.py crossings` (make crossings) on 2026-12-22 03:51 UTC.

The shortest block benches at the crossings that the ranges allow: slow transistors cold with
fast passives, fast transistors hot at 1.14 V with slow passives, slow transistors hot with fast
passives. Schematic.

## ac


| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain | gain x | gain y | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | yes | 20.07 | 5.229 | +4.6 | 1.855 | 0.948 | 451 | 295 | -2.5 | +4.8 |
| ff_hot_slowpassives | 13 | yes | 20.50 | 5.229 | +4.6 | 1.860 | 0.956 | 39 | 48 | +22.6 | +14.3 |
| ss_hot_fastpassives | 6 | yes | 20.25 | 5.381 | +7.6 | 1.931 | 0.948 | 254 | 192 | -9.6 | -2.8 |

## gm

| corner | trimmed code | tail (uA) | Gu (uS) | alpha | HD3 (dB) |
|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | 2.13 | 12.31 | 0.470 | -36.1 |
| ff_hot_slowpassives | 13 | 6.55 | 15.08 | 0.386 | -49.0 |
| ss_hot_fastpassives | 6 | 3.18 | 12.46 | 0.464 | -43.1 |

## op

## ss_cold_fastpassives (code 5)

2 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbuf.xmsn | 37.5 |
| xdut.xbuf.xmsp | 37.6 |
| xdut.xgc0.xmn | 53.1 |
| xdut.xgc1.xmn | 53.1 |
| xdut.xgc2.xmn | 53.1 |

## ff_hot_slowpassives (code 13)

75 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xmryp | -110.1 |
| xdut.xmryn | -110.1 |
| xdut.xmrxp | -105.4 |
| xdut.xmrxn | -105.4 |
| xdut.xfx.xmgn | -95.7 |
| xdut.xfx.xmgp | -95.7 |
| xdut.xfy.xmgn | -91.1 |
| xdut.xfy.xmgp | -91.0 |
| xdut.xfx.xmfp | -37.7 |
| xdut.xfx.xmfn | -37.6 |
| xdut.xbias.xmn5 | -34.6 |
| xdut.xcx.xmsa | -34.2 |
| xdut.xfy.xmfp | -33.1 |
| xdut.xfy.xmfn | -33.1 |
| xdut.xcx.xma | -29.7 |
| xdut.xbias.xmn6d | -27.0 |
| xdut.xfx.xmbp | -24.0 |
| xdut.xfx.xmbn | -24.0 |
| xdut.xfy.xmbp | -22.6 |
| xdut.xfy.xmbn | -22.6 |
| xdut.xcy.xmsa | -16.0 |
| xdut.xcy.xma | -14.1 |
| xdut.xbias.xmn6c | 2.6 |
| xdut.xcy.xmd | 24.7 |
| xdut.xcx.xmd | 31.5 |
| xdut.xgd0.xmn | 33.0 |
| xdut.xgd1.xmn | 33.0 |
| xdut.xgd2.xmn | 33.0 |
| xdut.xgd3.xmn | 33.0 |
| xdut.xgd4.xmn | 33.0 |
| xdut.xgd5.xmn | 33.0 |
| xdut.xgd6.xmn | 33.0 |
| xdut.xgd7.xmn | 33.0 |
| xdut.xgd8.xmn | 33.0 |
| xdut.xgd9.xmn | 33.0 |
| xdut.xgd0.xmp | 33.0 |
| xdut.xgd1.xmp | 33.0 |
| xdut.xgd2.xmp | 33.0 |
| xdut.xgd3.xmp | 33.0 |
| xdut.xgd4.xmp | 33.0 |
| xdut.xgd5.xmp | 33.0 |
| xdut.xgd6.xmp | 33.0 |
| xdut.xgd7.xmp | 33.0 |
| xdut.xgd8.xmp | 33.0 |
| xdut.xgd9.xmp | 33.0 |
| xdut.xcy.xms | 34.0 |
| xdut.xtvt.xmn1 | 37.3 |
| xdut.xtvt.xmp0 | 37.4 |
| xdut.xtvt.xmn0 | 37.4 |
| xdut.xtvt.xmp1 | 37.5 |
| xdut.xtvt.xmn2 | 39.3 |
| xdut.xtvt.xmp2 | 39.4 |
| xdut.xcx.xms | 43.6 |
| xdut.xgc0.xmp | 45.1 |
| xdut.xgc1.xmp | 45.1 |
| xdut.xgc2.xmp | 45.1 |
| xdut.xgc3.xmp | 45.1 |
| xdut.xgc4.xmp | 45.1 |
| xdut.xgc5.xmp | 45.1 |
| xdut.xgc6.xmp | 45.1 |
| xdut.xgc7.xmp | 45.1 |
| xdut.xgc8.xmp | 45.1 |
| xdut.xgc9.xmp | 45.1 |
| xdut.xgc0.xmn | 45.1 |
| xdut.xgc1.xmn | 45.1 |
| xdut.xgc2.xmn | 45.1 |
| xdut.xgc3.xmn | 45.1 |
| xdut.xgc4.xmn | 45.1 |
| xdut.xgc5.xmn | 45.1 |
| xdut.xgc6.xmn | 45.1 |
| xdut.xgc7.xmn | 45.1 |
| xdut.xgc8.xmn | 45.1 |
| xdut.xgc9.xmn | 45.1 |
| xdut.xtvt.xmp3 | 46.8 |
| xdut.xtvt.xmn3 | 46.9 |

## ss_hot_fastpassives (code 6)

74 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgp | 5.8 |
| xdut.xfy.xmgn | 5.8 |
| xdut.xgc0.xmp | 6.5 |
| xdut.xgc1.xmp | 6.5 |
| xdut.xgc2.xmp | 6.5 |
| xdut.xgc3.xmp | 6.5 |
| xdut.xgc4.xmp | 6.5 |
| xdut.xgc5.xmp | 6.5 |
| xdut.xgc6.xmp | 6.5 |
| xdut.xgc7.xmp | 6.5 |
| xdut.xgc8.xmp | 6.5 |
| xdut.xgc9.xmp | 6.5 |
| xdut.xgc0.xmn | 6.6 |
| xdut.xgc1.xmn | 6.6 |
| xdut.xgc2.xmn | 6.6 |
| xdut.xgc3.xmn | 6.6 |
| xdut.xgc4.xmn | 6.6 |
| xdut.xgc5.xmn | 6.6 |
| xdut.xgc6.xmn | 6.6 |
| xdut.xgc7.xmn | 6.6 |
| xdut.xgc8.xmn | 6.6 |
| xdut.xgc9.xmn | 6.6 |
| xdut.xfx.xmcp | 7.3 |
| xdut.xfx.xmcn | 7.3 |
| xdut.xfx.xmgn | 11.6 |
| xdut.xfx.xmgp | 11.6 |
| xdut.xfy.xmcp | 14.7 |
| xdut.xfy.xmcn | 14.7 |
| xdut.xgd0.xmp | 14.7 |
| xdut.xgd1.xmp | 14.7 |
| xdut.xgd2.xmp | 14.7 |
| xdut.xgd3.xmp | 14.7 |
| xdut.xgd4.xmp | 14.7 |
| xdut.xgd5.xmp | 14.7 |
| xdut.xgd6.xmp | 14.7 |
| xdut.xgd7.xmp | 14.7 |
| xdut.xgd8.xmp | 14.7 |
| xdut.xgd9.xmp | 14.7 |
| xdut.xgd0.xmn | 14.7 |
| xdut.xgd1.xmn | 14.7 |
| xdut.xgd2.xmn | 14.7 |
| xdut.xgd3.xmn | 14.7 |
| xdut.xgd4.xmn | 14.7 |
| xdut.xgd5.xmn | 14.7 |
| xdut.xgd6.xmn | 14.7 |
| xdut.xgd7.xmn | 14.7 |
| xdut.xgd8.xmn | 14.7 |
| xdut.xgd9.xmn | 14.7 |
| xdut.xgb0.xmp | 26.0 |
| xdut.xgb1.xmp | 26.0 |
| xdut.xgb0.xmn | 26.0 |
| xdut.xgb1.xmn | 26.0 |
| xdut.xbuf.xmsp | 28.9 |
| xdut.xbuf.xmsn | 28.9 |
| xdut.xfy.xmfn | 28.9 |
| xdut.xfy.xmfp | 29.0 |
| xdut.xfx.xmfp | 31.8 |
| xdut.xfy.xmbp | 31.9 |
| xdut.xfy.xmbn | 31.9 |
| xdut.xfx.xmfn | 31.9 |
| xdut.xfx.xmbp | 32.4 |
| xdut.xfx.xmbn | 32.5 |
| xdut.xbias.xmn6d | 32.5 |
| xdut.xtvt.xmn3 | 35.2 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xtvt.xmn0 | 38.5 |
| xdut.xtvt.xmp0 | 38.7 |
| xdut.xtvt.xmn1 | 39.9 |
| xdut.xtvt.xmp1 | 40.2 |
| xdut.xtvt.xmn2 | 43.6 |
| xdut.xtvt.xmp2 | 44.1 |
| xdut.xtvt.xmp3 | 45.8 |
| xdut.xcy.xmta | 48.0 |
| xdut.xcy.xmtb | 48.1 |

