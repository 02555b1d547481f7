# crossings

Made by `python3 benches/blocks.py crossings` (make crossings) on 2026-12-24 01:32 UTC.

The block benches at the crossings that the ranges allow: slow transistors cold with fast
passives, fast transistors hot at 1.14 V with slow passives, slow transistors hot with fast
passives, typical transistors with slow and with fast passives, the kit's sf and fs at 1.14 V
and 105 C, and typical, slow and fast transistors at 105 C and 1.26 V with their corners'
passives. ac, gm and op on the schematic, the tone as its section says.

## ac

| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain | gain x | gain y | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | yes | 19.83 | 5.181 | +3.6 | 1.860 | 0.956 | 428 | 302 | +1.2 | +1.4 |
| ff_hot_slowpassives | 12 | yes | 20.15 | 4.884 | -2.3 | 1.799 | 0.960 | 342 | 200 | +0.8 | +0.8 |
| ss_hot_fastpassives | 6 | yes | 19.85 | 5.187 | +3.7 | 1.891 | 0.956 | 244 | 189 | +1.5 | +1.8 |
| tt_slowpassives | 10 | yes | 19.74 | 4.843 | -3.1 | 1.774 | 0.961 | 497 | 303 | +0.8 | +1.0 |
| tt_fastpassives | 5 | yes | 20.45 | 5.114 | +2.3 | 1.820 | 0.961 | 389 | 275 | +0.9 | +1.1 |
| sf_hot | 9 | yes | 20.12 | 5.143 | +2.9 | 1.889 | 0.959 | 264 | 187 | +1.6 | +1.7 |
| fs_hot | 9 | yes | 20.21 | 5.016 | +0.3 | 1.837 | 0.958 | 324 | 220 | +0.6 | +0.9 |
| ff_hot_highsupply | 6 | yes | 20.40 | 5.111 | +2.2 | 1.841 | 0.963 | 271 | 178 | +0.4 | +0.6 |
| tt_hot_highsupply | 8 | yes | 19.76 | 4.972 | -0.6 | 1.821 | 0.962 | 307 | 206 | +1.0 | +1.1 |
| ss_hot_highsupply | 12 | yes | 20.25 | 4.900 | -2.0 | 1.802 | 0.961 | 354 | 227 | +1.6 | +1.6 |

## gm

| corner | trimmed code | side current (uA) | Gu (uS) | alpha | HD3 (dB) |
|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | 2.20 | 12.45 | 0.463 | -36.5 |
| ff_hot_slowpassives | 12 | 6.04 | 14.53 | 0.391 | -48.3 |
| ss_hot_fastpassives | 6 | 3.24 | 12.53 | 0.459 | -43.4 |
| tt_slowpassives | 10 | 3.99 | 14.35 | 0.373 | -46.5 |
| tt_fastpassives | 5 | 2.63 | 12.91 | 0.455 | -39.1 |
| sf_hot | 9 | 4.38 | 13.57 | 0.428 | -45.6 |
| fs_hot | 9 | 4.36 | 13.77 | 0.408 | -47.5 |
| ff_hot_highsupply | 6 | 3.74 | 12.62 | 0.507 | -42.8 |
| tt_hot_highsupply | 8 | 4.22 | 13.53 | 0.417 | -46.3 |
| ss_hot_highsupply | 12 | 5.79 | 14.81 | 0.356 | -52.6 |

## op

## ss_cold_fastpassives (code 5, 500 to 700 ns)

9 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -81.1 |
| xdut.xfy.xmfn | 34.6 |
| xdut.xfy.xmfp | 34.6 |
| xdut.xfx.xmfp | 36.2 |
| xdut.xfx.xmfn | 36.2 |
| xdut.xfy.xmbn | 46.6 |
| xdut.xfy.xmbp | 46.6 |
| xdut.xfx.xmbp | 47.1 |
| xdut.xfx.xmbn | 47.1 |

## ff_hot_slowpassives (code 12, 500 to 700 ns)

75 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -36.5 |
| xdut.xbias.xmn5 | -34.5 |
| xdut.xgd0.xmn | -20.5 |
| xdut.xgd1.xmn | -20.5 |
| xdut.xgd2.xmn | -20.5 |
| xdut.xgd3.xmn | -20.5 |
| xdut.xgd4.xmn | -20.5 |
| xdut.xgd5.xmn | -20.5 |
| xdut.xgd6.xmn | -20.5 |
| xdut.xgd7.xmn | -20.5 |
| xdut.xgd8.xmn | -20.5 |
| xdut.xgd9.xmn | -20.5 |
| xdut.xgd0.xmp | -20.4 |
| xdut.xgd1.xmp | -20.4 |
| xdut.xgd2.xmp | -20.4 |
| xdut.xgd3.xmp | -20.4 |
| xdut.xgd4.xmp | -20.4 |
| xdut.xgd5.xmp | -20.4 |
| xdut.xgd6.xmp | -20.4 |
| xdut.xgd7.xmp | -20.4 |
| xdut.xgd8.xmp | -20.4 |
| xdut.xgd9.xmp | -20.4 |
| xdut.xgc0.xmp | -20.3 |
| xdut.xgc1.xmp | -20.3 |
| xdut.xgc2.xmp | -20.3 |
| xdut.xgc3.xmp | -20.3 |
| xdut.xgc4.xmp | -20.3 |
| xdut.xgc5.xmp | -20.3 |
| xdut.xgc6.xmp | -20.3 |
| xdut.xgc7.xmp | -20.3 |
| xdut.xgc8.xmp | -20.3 |
| xdut.xgc9.xmp | -20.3 |
| xdut.xgc0.xmn | -20.3 |
| xdut.xgc1.xmn | -20.3 |
| xdut.xgc2.xmn | -20.3 |
| xdut.xgc3.xmn | -20.3 |
| xdut.xgc4.xmn | -20.3 |
| xdut.xgc5.xmn | -20.3 |
| xdut.xgc6.xmn | -20.3 |
| xdut.xgc7.xmn | -20.3 |
| xdut.xgc8.xmn | -20.3 |
| xdut.xgc9.xmn | -20.3 |
| xdut.xfy.xmgp | -14.1 |
| xdut.xfy.xmgn | -14.1 |
| xdut.xfx.xmgp | -13.7 |
| xdut.xfx.xmgn | -13.7 |
| xdut.xtvt.xmp0 | -7.8 |
| xdut.xtvt.xmn0 | -7.8 |
| xdut.xtvt.xmn1 | -6.8 |
| xdut.xtvt.xmp1 | -6.6 |
| xdut.xgb0.xmn | -5.1 |
| xdut.xgb1.xmn | -5.1 |
| xdut.xgb0.xmp | -5.1 |
| xdut.xgb1.xmp | -5.1 |
| xdut.xtvt.xmn2 | -3.8 |
| xdut.xtvt.xmp2 | -3.7 |
| xdut.xtvt.xmp3 | 3.6 |
| xdut.xtvt.xmn3 | 4.0 |
| xdut.xbias.xmn6c | 8.1 |
| xdut.xfy.xmfn | 14.5 |
| xdut.xfy.xmfp | 14.5 |
| xdut.xfx.xmfp | 14.5 |
| xdut.xfx.xmfn | 14.6 |
| xdut.xcx.xmd | 22.5 |
| xdut.xcy.xmd | 23.3 |
| xdut.xfx.xmbp | 23.7 |
| xdut.xfx.xmbn | 23.7 |
| xdut.xfy.xmbn | 23.7 |
| xdut.xfy.xmbp | 23.8 |
| xdut.xcx.xms | 30.9 |
| xdut.xcy.xms | 32.0 |
| xdut.xfy.xmcp | 37.7 |
| xdut.xfy.xmcn | 37.7 |
| xdut.xfx.xmcp | 38.3 |
| xdut.xfx.xmcn | 38.3 |

## ss_hot_fastpassives (code 6, 500 to 700 ns)

70 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -99.8 |
| xdut.xfy.xmfn | 0.5 |
| xdut.xfy.xmfp | 0.5 |
| xdut.xfx.xmfp | 2.2 |
| xdut.xfx.xmfn | 2.2 |
| xdut.xfy.xmbn | 15.6 |
| xdut.xfy.xmbp | 15.6 |
| xdut.xfx.xmbp | 16.1 |
| xdut.xfx.xmbn | 16.1 |
| xdut.xfx.xmgn | 17.3 |
| xdut.xfx.xmgp | 17.3 |
| xdut.xfy.xmgn | 18.3 |
| xdut.xfy.xmgp | 18.3 |
| xdut.xgc0.xmp | 32.1 |
| xdut.xgc1.xmp | 32.1 |
| xdut.xgc2.xmp | 32.1 |
| xdut.xgc3.xmp | 32.1 |
| xdut.xgc4.xmp | 32.1 |
| xdut.xgc5.xmp | 32.1 |
| xdut.xgc6.xmp | 32.1 |
| xdut.xgc7.xmp | 32.1 |
| xdut.xgc8.xmp | 32.1 |
| xdut.xgc9.xmp | 32.1 |
| xdut.xgc0.xmn | 32.1 |
| xdut.xgc1.xmn | 32.1 |
| xdut.xgc2.xmn | 32.1 |
| xdut.xgc3.xmn | 32.1 |
| xdut.xgc4.xmn | 32.1 |
| xdut.xgc5.xmn | 32.1 |
| xdut.xgc6.xmn | 32.1 |
| xdut.xgc7.xmn | 32.1 |
| xdut.xgc8.xmn | 32.1 |
| xdut.xgc9.xmn | 32.1 |
| xdut.xgd0.xmp | 32.8 |
| xdut.xgd1.xmp | 32.8 |
| xdut.xgd2.xmp | 32.8 |
| xdut.xgd3.xmp | 32.8 |
| xdut.xgd4.xmp | 32.8 |
| xdut.xgd5.xmp | 32.8 |
| xdut.xgd6.xmp | 32.8 |
| xdut.xgd7.xmp | 32.8 |
| xdut.xgd8.xmp | 32.8 |
| xdut.xgd9.xmp | 32.8 |
| xdut.xgd0.xmn | 32.8 |
| xdut.xgd1.xmn | 32.8 |
| xdut.xgd2.xmn | 32.8 |
| xdut.xgd3.xmn | 32.8 |
| xdut.xgd4.xmn | 32.8 |
| xdut.xgd5.xmn | 32.8 |
| xdut.xgd6.xmn | 32.8 |
| xdut.xgd7.xmn | 32.8 |
| xdut.xgd8.xmn | 32.8 |
| xdut.xgd9.xmn | 32.8 |
| xdut.xtvt.xmn3 | 37.1 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xtvt.xmn0 | 43.7 |
| xdut.xtvt.xmp0 | 43.7 |
| xdut.xtvt.xmn1 | 44.4 |
| xdut.xtvt.xmp1 | 44.7 |
| xdut.xgb0.xmn | 46.6 |
| xdut.xgb1.xmn | 46.6 |
| xdut.xgb0.xmp | 46.6 |
| xdut.xgb1.xmp | 46.6 |
| xdut.xtvt.xmn2 | 46.9 |
| xdut.xtvt.xmp2 | 47.4 |
| xdut.xfx.xmcp | 47.6 |
| xdut.xfx.xmcn | 47.6 |
| xdut.xfy.xmcp | 48.9 |
| xdut.xfy.xmcn | 49.0 |
| xdut.xtvt.xmp3 | 49.3 |

## tt_slowpassives (code 10, 500 to 700 ns)

9 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -54.5 |
| xdut.xfx.xmgp | 36.1 |
| xdut.xfx.xmgn | 36.1 |
| xdut.xfy.xmgn | 37.2 |
| xdut.xfy.xmgp | 37.2 |
| xdut.xfy.xmfn | 40.5 |
| xdut.xfy.xmfp | 40.5 |
| xdut.xfx.xmfp | 41.7 |
| xdut.xfx.xmfn | 41.8 |

## tt_fastpassives (code 5, 500 to 700 ns)

13 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -67.9 |
| xdut.xfx.xmgn | 23.6 |
| xdut.xfx.xmgp | 23.6 |
| xdut.xfy.xmgp | 23.8 |
| xdut.xfy.xmgn | 23.8 |
| xdut.xfy.xmfp | 34.8 |
| xdut.xfy.xmfn | 34.8 |
| xdut.xfx.xmfp | 36.6 |
| xdut.xfx.xmfn | 36.7 |
| xdut.xfy.xmbp | 46.3 |
| xdut.xfy.xmbn | 46.3 |
| xdut.xfx.xmbp | 47.0 |
| xdut.xfx.xmbn | 47.0 |

## sf_hot (code 9, 500 to 700 ns)

70 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -60.2 |
| xdut.xfx.xmgn | -13.3 |
| xdut.xfx.xmgp | -13.3 |
| xdut.xfy.xmgn | -13.2 |
| xdut.xfy.xmgp | -13.2 |
| xdut.xgc0.xmp | -9.9 |
| xdut.xgc1.xmp | -9.9 |
| xdut.xgc2.xmp | -9.9 |
| xdut.xgc3.xmp | -9.9 |
| xdut.xgc4.xmp | -9.9 |
| xdut.xgc5.xmp | -9.9 |
| xdut.xgc6.xmp | -9.9 |
| xdut.xgc7.xmp | -9.9 |
| xdut.xgc8.xmp | -9.9 |
| xdut.xgc9.xmp | -9.9 |
| xdut.xgc0.xmn | -9.9 |
| xdut.xgc1.xmn | -9.9 |
| xdut.xgc2.xmn | -9.9 |
| xdut.xgc3.xmn | -9.9 |
| xdut.xgc4.xmn | -9.9 |
| xdut.xgc5.xmn | -9.9 |
| xdut.xgc6.xmn | -9.9 |
| xdut.xgc7.xmn | -9.9 |
| xdut.xgc8.xmn | -9.9 |
| xdut.xgc9.xmn | -9.9 |
| xdut.xgd0.xmn | -9.6 |
| xdut.xgd1.xmn | -9.6 |
| xdut.xgd2.xmn | -9.6 |
| xdut.xgd3.xmn | -9.6 |
| xdut.xgd4.xmn | -9.6 |
| xdut.xgd5.xmn | -9.6 |
| xdut.xgd6.xmn | -9.6 |
| xdut.xgd7.xmn | -9.6 |
| xdut.xgd8.xmn | -9.6 |
| xdut.xgd9.xmn | -9.6 |
| xdut.xgd0.xmp | -9.6 |
| xdut.xgd1.xmp | -9.6 |
| xdut.xgd2.xmp | -9.6 |
| xdut.xgd3.xmp | -9.6 |
| xdut.xgd4.xmp | -9.6 |
| xdut.xgd5.xmp | -9.6 |
| xdut.xgd6.xmp | -9.6 |
| xdut.xgd7.xmp | -9.6 |
| xdut.xgd8.xmp | -9.6 |
| xdut.xgd9.xmp | -9.6 |
| xdut.xtvt.xmn0 | 2.9 |
| xdut.xtvt.xmp0 | 3.0 |
| xdut.xfy.xmfp | 3.7 |
| xdut.xfy.xmfn | 3.7 |
| xdut.xtvt.xmp1 | 3.9 |
| xdut.xtvt.xmn1 | 4.1 |
| xdut.xfx.xmfp | 4.1 |
| xdut.xfx.xmfn | 4.1 |
| xdut.xgb0.xmn | 5.5 |
| xdut.xgb1.xmn | 5.5 |
| xdut.xgb0.xmp | 5.5 |
| xdut.xgb1.xmp | 5.5 |
| xdut.xtvt.xmp2 | 7.5 |
| xdut.xtvt.xmn2 | 8.0 |
| xdut.xtvt.xmp3 | 13.9 |
| xdut.xtvt.xmn3 | 13.9 |
| xdut.xfy.xmbn | 18.6 |
| xdut.xfy.xmbp | 18.6 |
| xdut.xfx.xmbp | 18.7 |
| xdut.xfx.xmbn | 18.7 |
| xdut.xbias.xmn5 | 19.3 |
| xdut.xfy.xmcp | 42.7 |
| xdut.xfy.xmcn | 42.7 |
| xdut.xfx.xmcp | 42.7 |
| xdut.xfx.xmcn | 42.7 |

## fs_hot (code 9, 500 to 700 ns)

74 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -80.9 |
| xdut.xbias.xmn5 | -17.9 |
| xdut.xfy.xmfp | 11.0 |
| xdut.xfy.xmfn | 11.0 |
| xdut.xfx.xmgn | 11.6 |
| xdut.xfx.xmgp | 11.7 |
| xdut.xfy.xmgp | 11.8 |
| xdut.xfy.xmgn | 11.8 |
| xdut.xfx.xmfp | 13.5 |
| xdut.xfx.xmfn | 13.5 |
| xdut.xfy.xmbn | 20.9 |
| xdut.xfy.xmbp | 20.9 |
| xdut.xfx.xmbp | 21.7 |
| xdut.xfx.xmbn | 21.7 |
| xdut.xgc0.xmp | 23.4 |
| xdut.xgc1.xmp | 23.4 |
| xdut.xgc2.xmp | 23.4 |
| xdut.xgc3.xmp | 23.4 |
| xdut.xgc4.xmp | 23.4 |
| xdut.xgc5.xmp | 23.4 |
| xdut.xgc6.xmp | 23.4 |
| xdut.xgc7.xmp | 23.4 |
| xdut.xgc8.xmp | 23.4 |
| xdut.xgc9.xmp | 23.4 |
| xdut.xgc0.xmn | 23.4 |
| xdut.xgc1.xmn | 23.4 |
| xdut.xgc2.xmn | 23.4 |
| xdut.xgc3.xmn | 23.4 |
| xdut.xgc4.xmn | 23.4 |
| xdut.xgc5.xmn | 23.4 |
| xdut.xgc6.xmn | 23.4 |
| xdut.xgc7.xmn | 23.4 |
| xdut.xgc8.xmn | 23.4 |
| xdut.xgc9.xmn | 23.4 |
| xdut.xgd0.xmn | 24.0 |
| xdut.xgd1.xmn | 24.0 |
| xdut.xgd2.xmn | 24.0 |
| xdut.xgd3.xmn | 24.0 |
| xdut.xgd4.xmn | 24.0 |
| xdut.xgd5.xmn | 24.0 |
| xdut.xgd6.xmn | 24.0 |
| xdut.xgd7.xmn | 24.0 |
| xdut.xgd8.xmn | 24.0 |
| xdut.xgd9.xmn | 24.0 |
| xdut.xgd0.xmp | 24.0 |
| xdut.xgd1.xmp | 24.0 |
| xdut.xgd2.xmp | 24.0 |
| xdut.xgd3.xmp | 24.0 |
| xdut.xgd4.xmp | 24.0 |
| xdut.xgd5.xmp | 24.0 |
| xdut.xgd6.xmp | 24.0 |
| xdut.xgd7.xmp | 24.0 |
| xdut.xgd8.xmp | 24.0 |
| xdut.xgd9.xmp | 24.0 |
| xdut.xbias.xmn6c | 25.7 |
| xdut.xtvt.xmn0 | 36.2 |
| xdut.xtvt.xmp0 | 36.7 |
| xdut.xtvt.xmp1 | 38.0 |
| xdut.xtvt.xmn1 | 38.7 |
| xdut.xgb0.xmn | 39.1 |
| xdut.xgb1.xmn | 39.1 |
| xdut.xgb0.xmp | 39.1 |
| xdut.xgb1.xmp | 39.1 |
| xdut.xcx.xmd | 39.6 |
| xdut.xfx.xmcp | 40.6 |
| xdut.xfx.xmcn | 40.6 |
| xdut.xfy.xmcp | 40.8 |
| xdut.xfy.xmcn | 40.9 |
| xdut.xtvt.xmp2 | 42.9 |
| xdut.xtvt.xmn2 | 42.9 |
| xdut.xcy.xmd | 44.2 |
| xdut.xcx.xms | 46.9 |
| xdut.xtvt.xmn3 | 49.3 |
| xdut.xtvt.xmp3 | 49.6 |

## ff_hot_highsupply (code 6, 500 to 700 ns)

75 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -55.9 |
| xdut.xgc0.xmp | -40.0 |
| xdut.xgc1.xmp | -40.0 |
| xdut.xgc2.xmp | -40.0 |
| xdut.xgc3.xmp | -40.0 |
| xdut.xgc4.xmp | -40.0 |
| xdut.xgc5.xmp | -40.0 |
| xdut.xgc6.xmp | -40.0 |
| xdut.xgc7.xmp | -40.0 |
| xdut.xgc8.xmp | -40.0 |
| xdut.xgc9.xmp | -40.0 |
| xdut.xgc0.xmn | -40.0 |
| xdut.xgc1.xmn | -40.0 |
| xdut.xgc2.xmn | -40.0 |
| xdut.xgc3.xmn | -40.0 |
| xdut.xgc4.xmn | -40.0 |
| xdut.xgc5.xmn | -40.0 |
| xdut.xgc6.xmn | -40.0 |
| xdut.xgc7.xmn | -40.0 |
| xdut.xgc8.xmn | -40.0 |
| xdut.xgc9.xmn | -40.0 |
| xdut.xgd0.xmn | -39.8 |
| xdut.xgd1.xmn | -39.8 |
| xdut.xgd2.xmn | -39.8 |
| xdut.xgd3.xmn | -39.8 |
| xdut.xgd4.xmn | -39.8 |
| xdut.xgd5.xmn | -39.8 |
| xdut.xgd6.xmn | -39.8 |
| xdut.xgd7.xmn | -39.8 |
| xdut.xgd8.xmn | -39.8 |
| xdut.xgd9.xmn | -39.8 |
| xdut.xgd0.xmp | -39.8 |
| xdut.xgd1.xmp | -39.8 |
| xdut.xgd2.xmp | -39.8 |
| xdut.xgd3.xmp | -39.8 |
| xdut.xgd4.xmp | -39.8 |
| xdut.xgd5.xmp | -39.8 |
| xdut.xgd6.xmp | -39.8 |
| xdut.xgd7.xmp | -39.8 |
| xdut.xgd8.xmp | -39.8 |
| xdut.xgd9.xmp | -39.8 |
| xdut.xbias.xmn5 | -33.8 |
| xdut.xtvt.xmp0 | -27.5 |
| xdut.xtvt.xmn0 | -27.4 |
| xdut.xtvt.xmn1 | -26.3 |
| xdut.xtvt.xmp1 | -26.1 |
| xdut.xgb0.xmn | -25.6 |
| xdut.xgb1.xmn | -25.6 |
| xdut.xgb0.xmp | -25.6 |
| xdut.xgb1.xmp | -25.6 |
| xdut.xtvt.xmn2 | -23.6 |
| xdut.xtvt.xmp2 | -23.3 |
| xdut.xtvt.xmn3 | -18.0 |
| xdut.xtvt.xmp3 | -17.8 |
| xdut.xfy.xmgp | -16.1 |
| xdut.xfy.xmgn | -16.1 |
| xdut.xfx.xmgn | -16.0 |
| xdut.xfx.xmgp | -16.0 |
| xdut.xbias.xmn6c | 9.8 |
| xdut.xcx.xmd | 18.7 |
| xdut.xcy.xmd | 22.3 |
| xdut.xfy.xmfn | 22.8 |
| xdut.xfy.xmfp | 22.8 |
| xdut.xfx.xmfp | 24.2 |
| xdut.xfx.xmfn | 24.2 |
| xdut.xcx.xms | 25.6 |
| xdut.xfy.xmcn | 28.0 |
| xdut.xfy.xmcp | 28.0 |
| xdut.xfx.xmcn | 28.1 |
| xdut.xfx.xmcp | 28.1 |
| xdut.xcy.xms | 30.4 |
| xdut.xfy.xmbn | 31.5 |
| xdut.xfy.xmbp | 31.5 |
| xdut.xfx.xmbp | 31.8 |
| xdut.xfx.xmbn | 31.8 |

## tt_hot_highsupply (code 8, 500 to 700 ns)

71 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -72.8 |
| xdut.xgc0.xmp | -6.4 |
| xdut.xgc1.xmp | -6.4 |
| xdut.xgc2.xmp | -6.4 |
| xdut.xgc3.xmp | -6.4 |
| xdut.xgc4.xmp | -6.4 |
| xdut.xgc5.xmp | -6.4 |
| xdut.xgc6.xmp | -6.4 |
| xdut.xgc7.xmp | -6.4 |
| xdut.xgc8.xmp | -6.4 |
| xdut.xgc9.xmp | -6.4 |
| xdut.xgc0.xmn | -6.4 |
| xdut.xgc1.xmn | -6.4 |
| xdut.xgc2.xmn | -6.4 |
| xdut.xgc3.xmn | -6.4 |
| xdut.xgc4.xmn | -6.4 |
| xdut.xgc5.xmn | -6.4 |
| xdut.xgc6.xmn | -6.4 |
| xdut.xgc7.xmn | -6.4 |
| xdut.xgc8.xmn | -6.4 |
| xdut.xgc9.xmn | -6.4 |
| xdut.xgd0.xmp | -5.9 |
| xdut.xgd1.xmp | -5.9 |
| xdut.xgd2.xmp | -5.9 |
| xdut.xgd3.xmp | -5.9 |
| xdut.xgd4.xmp | -5.9 |
| xdut.xgd5.xmp | -5.9 |
| xdut.xgd6.xmp | -5.9 |
| xdut.xgd7.xmp | -5.9 |
| xdut.xgd8.xmp | -5.9 |
| xdut.xgd9.xmp | -5.9 |
| xdut.xgd0.xmn | -5.9 |
| xdut.xgd1.xmn | -5.9 |
| xdut.xgd2.xmn | -5.9 |
| xdut.xgd3.xmn | -5.9 |
| xdut.xgd4.xmn | -5.9 |
| xdut.xgd5.xmn | -5.9 |
| xdut.xgd6.xmn | -5.9 |
| xdut.xgd7.xmn | -5.9 |
| xdut.xgd8.xmn | -5.9 |
| xdut.xgd9.xmn | -5.9 |
| xdut.xbias.xmn5 | 0.8 |
| xdut.xtvt.xmp0 | 4.9 |
| xdut.xtvt.xmn0 | 4.9 |
| xdut.xtvt.xmn1 | 5.1 |
| xdut.xtvt.xmp1 | 5.5 |
| xdut.xtvt.xmp2 | 7.1 |
| xdut.xtvt.xmn2 | 7.2 |
| xdut.xgb0.xmn | 7.9 |
| xdut.xgb1.xmn | 7.9 |
| xdut.xgb0.xmp | 7.9 |
| xdut.xgb1.xmp | 7.9 |
| xdut.xtvt.xmp3 | 12.9 |
| xdut.xtvt.xmn3 | 13.6 |
| xdut.xfx.xmgp | 15.4 |
| xdut.xfx.xmgn | 15.4 |
| xdut.xfy.xmgp | 16.2 |
| xdut.xfy.xmgn | 16.2 |
| xdut.xfy.xmfp | 20.3 |
| xdut.xfy.xmfn | 20.4 |
| xdut.xfx.xmfp | 21.2 |
| xdut.xfx.xmfn | 21.3 |
| xdut.xfx.xmcp | 29.5 |
| xdut.xfx.xmcn | 29.5 |
| xdut.xfy.xmcp | 30.5 |
| xdut.xfy.xmcn | 30.5 |
| xdut.xfy.xmbn | 32.7 |
| xdut.xfy.xmbp | 32.7 |
| xdut.xfx.xmbn | 32.9 |
| xdut.xfx.xmbp | 32.9 |
| xdut.xbias.xmn6c | 47.2 |

## ss_hot_highsupply (code 12, 500 to 700 ns)

68 of 228 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -86.7 |
| xdut.xfy.xmfn | 18.8 |
| xdut.xfy.xmfp | 18.8 |
| xdut.xfx.xmfp | 19.0 |
| xdut.xfx.xmfn | 19.1 |
| xdut.xgd0.xmn | 29.1 |
| xdut.xgd1.xmn | 29.1 |
| xdut.xgd2.xmn | 29.1 |
| xdut.xgd3.xmn | 29.1 |
| xdut.xgd4.xmn | 29.1 |
| xdut.xgd5.xmn | 29.1 |
| xdut.xgd6.xmn | 29.1 |
| xdut.xgd7.xmn | 29.1 |
| xdut.xgd8.xmn | 29.1 |
| xdut.xgd9.xmn | 29.1 |
| xdut.xgd0.xmp | 29.1 |
| xdut.xgd1.xmp | 29.1 |
| xdut.xgd2.xmp | 29.1 |
| xdut.xgd3.xmp | 29.1 |
| xdut.xgd4.xmp | 29.1 |
| xdut.xgd5.xmp | 29.1 |
| xdut.xgd6.xmp | 29.1 |
| xdut.xgd7.xmp | 29.1 |
| xdut.xgd8.xmp | 29.1 |
| xdut.xgd9.xmp | 29.1 |
| xdut.xgc0.xmp | 29.5 |
| xdut.xgc1.xmp | 29.5 |
| xdut.xgc2.xmp | 29.5 |
| xdut.xgc3.xmp | 29.5 |
| xdut.xgc4.xmp | 29.5 |
| xdut.xgc5.xmp | 29.5 |
| xdut.xgc6.xmp | 29.5 |
| xdut.xgc7.xmp | 29.5 |
| xdut.xgc8.xmp | 29.5 |
| xdut.xgc9.xmp | 29.5 |
| xdut.xgc0.xmn | 29.5 |
| xdut.xgc1.xmn | 29.5 |
| xdut.xgc2.xmn | 29.5 |
| xdut.xgc3.xmn | 29.5 |
| xdut.xgc4.xmn | 29.5 |
| xdut.xgc5.xmn | 29.5 |
| xdut.xgc6.xmn | 29.5 |
| xdut.xgc7.xmn | 29.5 |
| xdut.xgc8.xmn | 29.5 |
| xdut.xgc9.xmn | 29.5 |
| xdut.xfy.xmcp | 30.5 |
| xdut.xfy.xmcn | 30.5 |
| xdut.xfx.xmcp | 31.4 |
| xdut.xfx.xmcn | 31.4 |
| xdut.xfx.xmbp | 33.8 |
| xdut.xfx.xmbn | 33.9 |
| xdut.xfy.xmbn | 33.9 |
| xdut.xfy.xmbp | 33.9 |
| xdut.xbias.xmn5 | 38.9 |
| xdut.xtvt.xmn0 | 40.4 |
| xdut.xtvt.xmp0 | 40.8 |
| xdut.xtvt.xmp1 | 42.6 |
| xdut.xtvt.xmn1 | 42.7 |
| xdut.xgb0.xmn | 44.6 |
| xdut.xgb1.xmn | 44.6 |
| xdut.xgb0.xmp | 44.6 |
| xdut.xgb1.xmp | 44.6 |
| xdut.xfy.xmgn | 46.8 |
| xdut.xfy.xmgp | 46.8 |
| xdut.xtvt.xmp2 | 47.1 |
| xdut.xfx.xmgp | 47.4 |
| xdut.xfx.xmgn | 47.4 |
| xdut.xtvt.xmn2 | 48.0 |

## tone

The tone bench at each crossing: the trim search on the schematic from code 8, then the chosen
code on the cells with the drawn core extracted; amplitudes against 200 mVpp, the untrimmed one at
code 8 of the search.

| corner | trimmed code | measurements | before trim (dB) | after trim (dB) | THD (dBc) | SFDR (dB) | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_fastpassives | 6 | 6 | -2.365 | +0.213 | -50.68 | 50.69 | +1.2 | +1.4 |
| ff_hot_slowpassives | 12 | 6 | -6.144 | -0.364 | -59.55 | 59.59 | +0.8 | +0.8 |
| ss_hot_fastpassives | 7 | 6 | -1.212 | +0.152 | -57.40 | 57.43 | +1.6 | +1.9 |
| tt_slowpassives | 11 | 6 | -3.507 | -0.337 | -58.22 | 58.28 | +0.9 | +1.0 |
| tt_fastpassives | 5 | 6 | -3.722 | -0.134 | -53.23 | 53.25 | +0.9 | +1.1 |
| sf_hot | 9 | 6 | -1.190 | +0.052 | -58.22 | 58.23 | +1.6 | +1.7 |
| fs_hot | 9 | 6 | -1.182 | -0.164 | -59.60 | 59.66 | +0.6 | +0.9 |
| ff_hot_highsupply | 6 | 6 | -2.323 | -0.034 | -55.88 | 55.92 | +0.4 | +0.6 |
| tt_hot_highsupply | 9 | 6 | -0.855 | -0.172 | -59.30 | 59.40 | +1.0 | +1.1 |
| ss_hot_highsupply | 12 | 6 | -5.610 | -0.297 | -61.05 | 61.16 | +1.6 | +1.6 |
