# crossings

Made by `python3 benches/blocks.py crossings` (make crossings) on 2026-12-23 09:08 UTC.

The shortest block benches at the crossings that the ranges allow: slow transistors cold with
fast passives, fast transistors hot at 1.14 V with slow passives, slow transistors hot with fast
passives, and typical transistors with slow and with fast passives. Schematic.

## ac


| corner | trimmed code | inside 2 to 13 | f0 (MHz) | Q | Q error (%) | tone gain | buffer gain | gain x | gain y | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | yes | 19.83 | 5.176 | +3.5 | 1.859 | 0.956 | 422 | 300 | +1.2 | +1.4 |
| ff_hot_slowpassives | 12 | yes | 20.09 | 4.893 | -2.1 | 1.809 | 0.960 | 345 | 198 | +0.8 | +0.8 |
| ss_hot_fastpassives | 6 | yes | 19.85 | 5.181 | +3.6 | 1.891 | 0.957 | 240 | 187 | +1.6 | +1.8 |
| tt_slowpassives | 11 | yes | 20.40 | 4.890 | -2.2 | 1.776 | 0.961 | 545 | 311 | +0.9 | +1.0 |
| tt_fastpassives | 5 | yes | 20.43 | 5.116 | +2.3 | 1.826 | 0.961 | 395 | 276 | +0.9 | +1.1 |
| sf_hot | 9 | yes | 20.10 | 5.145 | +2.9 | 1.894 | 0.960 | 263 | 186 | +1.6 | +1.7 |
| fs_hot | 9 | yes | 20.21 | 5.011 | +0.2 | 1.836 | 0.958 | 318 | 219 | +0.6 | +0.9 |

## gm

| corner | trimmed code | side current (uA) | Gu (uS) | alpha | HD3 (dB) |
|---|---|---|---|---|---|
| ss_cold_fastpassives | 5 | 2.20 | 12.45 | 0.463 | -36.5 |
| ff_hot_slowpassives | 12 | 6.04 | 14.53 | 0.391 | -48.3 |
| ss_hot_fastpassives | 6 | 3.24 | 12.53 | 0.459 | -43.4 |
| tt_slowpassives | 11 | 4.37 | 14.84 | 0.362 | -47.8 |
| tt_fastpassives | 5 | 2.63 | 12.91 | 0.455 | -39.1 |
| sf_hot | 9 | 4.38 | 13.57 | 0.428 | -45.6 |
| fs_hot | 9 | 4.36 | 13.77 | 0.408 | -47.5 |

## op

## ss_cold_fastpassives (code 5, 500 to 700 ns)

11 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -88.7 |
| xdut.xfy.xmfn | 34.3 |
| xdut.xfy.xmfp | 34.3 |
| xdut.xfx.xmfp | 35.7 |
| xdut.xfx.xmfn | 35.7 |
| xdut.xfy.xmbn | 46.3 |
| xdut.xfy.xmbp | 46.3 |
| xdut.xfx.xmbp | 46.8 |
| xdut.xfx.xmbn | 46.8 |
| xdut.xfx.xmgp | 49.4 |
| xdut.xfx.xmgn | 49.4 |

## ff_hot_slowpassives (code 12, 500 to 700 ns)

75 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -36.4 |
| xdut.xbias.xmn5 | -34.5 |
| xdut.xgc0.xmp | -24.4 |
| xdut.xgc1.xmp | -24.4 |
| xdut.xgc2.xmp | -24.4 |
| xdut.xgc3.xmp | -24.4 |
| xdut.xgc4.xmp | -24.4 |
| xdut.xgc5.xmp | -24.4 |
| xdut.xgc6.xmp | -24.4 |
| xdut.xgc7.xmp | -24.4 |
| xdut.xgc8.xmp | -24.4 |
| xdut.xgc9.xmp | -24.4 |
| xdut.xgc0.xmn | -24.3 |
| xdut.xgc1.xmn | -24.3 |
| xdut.xgc2.xmn | -24.3 |
| xdut.xgc3.xmn | -24.3 |
| xdut.xgc4.xmn | -24.3 |
| xdut.xgc5.xmn | -24.3 |
| xdut.xgc6.xmn | -24.3 |
| xdut.xgc7.xmn | -24.3 |
| xdut.xgc8.xmn | -24.3 |
| xdut.xgc9.xmn | -24.3 |
| xdut.xgd0.xmn | -24.2 |
| xdut.xgd1.xmn | -24.2 |
| xdut.xgd2.xmn | -24.2 |
| xdut.xgd3.xmn | -24.2 |
| xdut.xgd4.xmn | -24.2 |
| xdut.xgd5.xmn | -24.2 |
| xdut.xgd6.xmn | -24.2 |
| xdut.xgd7.xmn | -24.2 |
| xdut.xgd8.xmn | -24.2 |
| xdut.xgd9.xmn | -24.2 |
| xdut.xgd0.xmp | -24.2 |
| xdut.xgd1.xmp | -24.2 |
| xdut.xgd2.xmp | -24.2 |
| xdut.xgd3.xmp | -24.2 |
| xdut.xgd4.xmp | -24.2 |
| xdut.xgd5.xmp | -24.2 |
| xdut.xgd6.xmp | -24.2 |
| xdut.xgd7.xmp | -24.2 |
| xdut.xgd8.xmp | -24.2 |
| xdut.xgd9.xmp | -24.2 |
| xdut.xfy.xmgp | -10.5 |
| xdut.xfy.xmgn | -10.5 |
| xdut.xfx.xmgn | -10.1 |
| xdut.xfx.xmgp | -10.1 |
| xdut.xgb0.xmn | -9.2 |
| xdut.xgb1.xmn | -9.2 |
| xdut.xgb0.xmp | -9.2 |
| xdut.xgb1.xmp | -9.2 |
| xdut.xtvt.xmn0 | -8.4 |
| xdut.xtvt.xmp0 | -8.3 |
| xdut.xtvt.xmn1 | -7.7 |
| xdut.xtvt.xmp1 | -7.5 |
| xdut.xtvt.xmn2 | -5.0 |
| xdut.xtvt.xmp2 | -4.8 |
| xdut.xtvt.xmp3 | 2.0 |
| xdut.xtvt.xmn3 | 2.5 |
| xdut.xbias.xmn6c | 8.1 |
| xdut.xfx.xmfp | 14.2 |
| xdut.xfx.xmfn | 14.2 |
| xdut.xfy.xmfn | 14.2 |
| xdut.xfy.xmfp | 14.2 |
| xdut.xcx.xmd | 22.6 |
| xdut.xfx.xmbp | 23.4 |
| xdut.xfx.xmbn | 23.4 |
| xdut.xfy.xmbn | 23.5 |
| xdut.xfy.xmbp | 23.5 |
| xdut.xcy.xmd | 23.6 |
| xdut.xcx.xms | 31.1 |
| xdut.xcy.xms | 32.4 |
| xdut.xfy.xmcp | 34.0 |
| xdut.xfy.xmcn | 34.0 |
| xdut.xfx.xmcp | 34.4 |
| xdut.xfx.xmcn | 34.4 |

## ss_hot_fastpassives (code 6, 500 to 700 ns)

67 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -106.6 |
| xdut.xfy.xmfn | 0.0 |
| xdut.xfy.xmfp | 0.1 |
| xdut.xfx.xmfp | 1.5 |
| xdut.xfx.xmfn | 1.5 |
| xdut.xfy.xmbp | 15.3 |
| xdut.xfy.xmbn | 15.3 |
| xdut.xfx.xmbp | 15.7 |
| xdut.xfx.xmbn | 15.7 |
| xdut.xfx.xmgn | 17.0 |
| xdut.xfx.xmgp | 17.0 |
| xdut.xfy.xmgn | 17.8 |
| xdut.xfy.xmgp | 17.8 |
| xdut.xgc0.xmp | 32.5 |
| xdut.xgc1.xmp | 32.5 |
| xdut.xgc2.xmp | 32.5 |
| xdut.xgc3.xmp | 32.5 |
| xdut.xgc4.xmp | 32.5 |
| xdut.xgc5.xmp | 32.5 |
| xdut.xgc6.xmp | 32.5 |
| xdut.xgc7.xmp | 32.5 |
| xdut.xgc8.xmp | 32.5 |
| xdut.xgc9.xmp | 32.5 |
| xdut.xgc0.xmn | 32.5 |
| xdut.xgc1.xmn | 32.5 |
| xdut.xgc2.xmn | 32.5 |
| xdut.xgc3.xmn | 32.5 |
| xdut.xgc4.xmn | 32.5 |
| xdut.xgc5.xmn | 32.5 |
| xdut.xgc6.xmn | 32.5 |
| xdut.xgc7.xmn | 32.5 |
| xdut.xgc8.xmn | 32.5 |
| xdut.xgc9.xmn | 32.5 |
| xdut.xgd0.xmp | 33.5 |
| xdut.xgd1.xmp | 33.5 |
| xdut.xgd2.xmp | 33.5 |
| xdut.xgd3.xmp | 33.5 |
| xdut.xgd4.xmp | 33.5 |
| xdut.xgd5.xmp | 33.5 |
| xdut.xgd6.xmp | 33.5 |
| xdut.xgd7.xmp | 33.5 |
| xdut.xgd8.xmp | 33.5 |
| xdut.xgd9.xmp | 33.5 |
| xdut.xgd0.xmn | 33.6 |
| xdut.xgd1.xmn | 33.6 |
| xdut.xgd2.xmn | 33.6 |
| xdut.xgd3.xmn | 33.6 |
| xdut.xgd4.xmn | 33.6 |
| xdut.xgd5.xmn | 33.6 |
| xdut.xgd6.xmn | 33.6 |
| xdut.xgd7.xmn | 33.6 |
| xdut.xgd8.xmn | 33.6 |
| xdut.xgd9.xmn | 33.6 |
| xdut.xtvt.xmn3 | 37.8 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xfx.xmcp | 42.5 |
| xdut.xfx.xmcn | 42.5 |
| xdut.xfy.xmcp | 44.0 |
| xdut.xfy.xmcn | 44.0 |
| xdut.xgb0.xmn | 47.0 |
| xdut.xgb1.xmn | 47.0 |
| xdut.xgb0.xmp | 47.1 |
| xdut.xgb1.xmp | 47.1 |
| xdut.xtvt.xmn0 | 48.6 |
| xdut.xtvt.xmp0 | 48.9 |
| xdut.xtvt.xmn1 | 49.4 |
| xdut.xtvt.xmp1 | 49.6 |

## tt_slowpassives (code 11, 500 to 700 ns)

9 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -48.6 |
| xdut.xfy.xmfn | 40.0 |
| xdut.xfy.xmfp | 40.0 |
| xdut.xfx.xmfp | 41.5 |
| xdut.xfx.xmfn | 41.5 |
| xdut.xfy.xmgn | 44.8 |
| xdut.xfy.xmgp | 44.8 |
| xdut.xfx.xmgp | 45.6 |
| xdut.xfx.xmgn | 45.7 |

## tt_fastpassives (code 5, 500 to 700 ns)

33 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -62.2 |
| xdut.xfx.xmgp | 33.3 |
| xdut.xfx.xmgn | 33.3 |
| xdut.xfy.xmgp | 33.3 |
| xdut.xfy.xmgn | 33.4 |
| xdut.xfy.xmfp | 34.7 |
| xdut.xfy.xmfn | 34.7 |
| xdut.xfx.xmfp | 36.4 |
| xdut.xfx.xmfn | 36.5 |
| xdut.xfy.xmbn | 46.1 |
| xdut.xfy.xmbp | 46.1 |
| xdut.xfx.xmbp | 46.8 |
| xdut.xfx.xmbn | 46.8 |
| xdut.xgc0.xmp | 49.8 |
| xdut.xgc1.xmp | 49.8 |
| xdut.xgc2.xmp | 49.8 |
| xdut.xgc3.xmp | 49.8 |
| xdut.xgc4.xmp | 49.8 |
| xdut.xgc5.xmp | 49.8 |
| xdut.xgc6.xmp | 49.8 |
| xdut.xgc7.xmp | 49.8 |
| xdut.xgc8.xmp | 49.8 |
| xdut.xgc9.xmp | 49.8 |
| xdut.xgc0.xmn | 49.8 |
| xdut.xgc1.xmn | 49.8 |
| xdut.xgc2.xmn | 49.8 |
| xdut.xgc3.xmn | 49.8 |
| xdut.xgc4.xmn | 49.8 |
| xdut.xgc5.xmn | 49.8 |
| xdut.xgc6.xmn | 49.8 |
| xdut.xgc7.xmn | 49.8 |
| xdut.xgc8.xmn | 49.8 |
| xdut.xgc9.xmn | 49.8 |

## sf_hot (code 9, 500 to 700 ns)

70 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -62.4 |
| xdut.xgc0.xmp | -12.4 |
| xdut.xgc1.xmp | -12.4 |
| xdut.xgc2.xmp | -12.4 |
| xdut.xgc3.xmp | -12.4 |
| xdut.xgc4.xmp | -12.4 |
| xdut.xgc5.xmp | -12.4 |
| xdut.xgc6.xmp | -12.4 |
| xdut.xgc7.xmp | -12.4 |
| xdut.xgc8.xmp | -12.4 |
| xdut.xgc9.xmp | -12.4 |
| xdut.xgc0.xmn | -12.3 |
| xdut.xgc1.xmn | -12.3 |
| xdut.xgc2.xmn | -12.3 |
| xdut.xgc3.xmn | -12.3 |
| xdut.xgc4.xmn | -12.3 |
| xdut.xgc5.xmn | -12.3 |
| xdut.xgc6.xmn | -12.3 |
| xdut.xgc7.xmn | -12.3 |
| xdut.xgc8.xmn | -12.3 |
| xdut.xgc9.xmn | -12.3 |
| xdut.xgd0.xmn | -11.8 |
| xdut.xgd1.xmn | -11.8 |
| xdut.xgd2.xmn | -11.8 |
| xdut.xgd3.xmn | -11.8 |
| xdut.xgd4.xmn | -11.8 |
| xdut.xgd5.xmn | -11.8 |
| xdut.xgd6.xmn | -11.8 |
| xdut.xgd7.xmn | -11.8 |
| xdut.xgd8.xmn | -11.8 |
| xdut.xgd9.xmn | -11.8 |
| xdut.xgd0.xmp | -11.8 |
| xdut.xgd1.xmp | -11.8 |
| xdut.xgd2.xmp | -11.8 |
| xdut.xgd3.xmp | -11.8 |
| xdut.xgd4.xmp | -11.8 |
| xdut.xgd5.xmp | -11.8 |
| xdut.xgd6.xmp | -11.8 |
| xdut.xgd7.xmp | -11.8 |
| xdut.xgd8.xmp | -11.8 |
| xdut.xgd9.xmp | -11.8 |
| xdut.xfy.xmgn | -11.0 |
| xdut.xfy.xmgp | -11.0 |
| xdut.xfx.xmgn | -10.9 |
| xdut.xfx.xmgp | -10.9 |
| xdut.xtvt.xmp0 | 2.4 |
| xdut.xgb0.xmn | 3.0 |
| xdut.xgb1.xmn | 3.0 |
| xdut.xgb0.xmp | 3.0 |
| xdut.xgb1.xmp | 3.0 |
| xdut.xfy.xmfp | 3.4 |
| xdut.xfy.xmfn | 3.4 |
| xdut.xfx.xmfp | 3.7 |
| xdut.xfx.xmfn | 3.7 |
| xdut.xtvt.xmn0 | 4.0 |
| xdut.xtvt.xmp1 | 4.8 |
| xdut.xtvt.xmn1 | 4.9 |
| xdut.xtvt.xmp2 | 8.1 |
| xdut.xtvt.xmn2 | 9.0 |
| xdut.xtvt.xmp3 | 14.4 |
| xdut.xtvt.xmn3 | 14.5 |
| xdut.xfy.xmbn | 18.4 |
| xdut.xfy.xmbp | 18.4 |
| xdut.xfx.xmbp | 18.4 |
| xdut.xfx.xmbn | 18.4 |
| xdut.xbias.xmn5 | 19.3 |
| xdut.xfx.xmcp | 38.6 |
| xdut.xfx.xmcn | 38.6 |
| xdut.xfy.xmcp | 38.7 |
| xdut.xfy.xmcn | 38.7 |

## fs_hot (code 9, 500 to 700 ns)

72 of 226 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbias.xmc4 | -86.5 |
| xdut.xbias.xmn5 | -17.9 |
| xdut.xfy.xmfp | 10.5 |
| xdut.xfy.xmfn | 10.5 |
| xdut.xfy.xmgp | 11.7 |
| xdut.xfy.xmgn | 11.7 |
| xdut.xfx.xmgn | 11.8 |
| xdut.xfx.xmgp | 11.8 |
| xdut.xfx.xmfp | 12.8 |
| xdut.xfx.xmfn | 12.8 |
| xdut.xfy.xmbn | 20.6 |
| xdut.xfy.xmbp | 20.6 |
| xdut.xfx.xmbp | 21.3 |
| xdut.xfx.xmbn | 21.3 |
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
| xdut.xgd0.xmn | 24.1 |
| xdut.xgd1.xmn | 24.1 |
| xdut.xgd2.xmn | 24.1 |
| xdut.xgd3.xmn | 24.1 |
| xdut.xgd4.xmn | 24.1 |
| xdut.xgd5.xmn | 24.1 |
| xdut.xgd6.xmn | 24.1 |
| xdut.xgd7.xmn | 24.1 |
| xdut.xgd8.xmn | 24.1 |
| xdut.xgd9.xmn | 24.1 |
| xdut.xgd0.xmp | 24.2 |
| xdut.xgd1.xmp | 24.2 |
| xdut.xgd2.xmp | 24.2 |
| xdut.xgd3.xmp | 24.2 |
| xdut.xgd4.xmp | 24.2 |
| xdut.xgd5.xmp | 24.2 |
| xdut.xgd6.xmp | 24.2 |
| xdut.xgd7.xmp | 24.2 |
| xdut.xgd8.xmp | 24.2 |
| xdut.xgd9.xmp | 24.2 |
| xdut.xbias.xmn6c | 25.7 |
| xdut.xfx.xmcp | 36.2 |
| xdut.xfx.xmcn | 36.2 |
| xdut.xfy.xmcp | 36.4 |
| xdut.xfy.xmcn | 36.5 |
| xdut.xtvt.xmn0 | 38.1 |
| xdut.xgb0.xmn | 39.1 |
| xdut.xgb1.xmn | 39.1 |
| xdut.xgb0.xmp | 39.1 |
| xdut.xgb1.xmp | 39.1 |
| xdut.xtvt.xmp0 | 39.2 |
| xdut.xcx.xmd | 40.1 |
| xdut.xtvt.xmp1 | 41.8 |
| xdut.xtvt.xmn1 | 42.4 |
| xdut.xcy.xmd | 44.6 |
| xdut.xtvt.xmp2 | 46.5 |
| xdut.xtvt.xmn2 | 47.0 |
| xdut.xcx.xms | 47.6 |

## tone

The tone bench at each crossing: the trim search on the schematic from code 8, then the chosen
code on the cells with the drawn core extracted; amplitudes against 200 mVpp, the untrimmed one at
code 8 of the search.

| corner | trimmed code | measurements | before trim (dB) | after trim (dB) | THD (dBc) | SFDR (dB) | x cm (mV) | y cm (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_fastpassives | 6 | 6 | -2.400 | +0.171 | -50.73 | 50.74 | +1.2 | +1.4 |
| ff_hot_slowpassives | 12 | 6 | -6.327 | -0.353 | -59.24 | 59.26 | +0.8 | +0.8 |
| ss_hot_fastpassives | 7 | 6 | -1.237 | +0.115 | -57.32 | 57.34 | +1.6 | +1.9 |
| tt_slowpassives | 11 | 6 | -3.571 | -0.324 | -57.88 | 57.91 | +0.9 | +1.0 |
| tt_fastpassives | 5 | 6 | -3.679 | -0.149 | -53.15 | 53.16 | +0.9 | +1.1 |
| sf_hot | 9 | 6 | -1.226 | +0.045 | -57.98 | 57.99 | +1.6 | +1.7 |
| fs_hot | 9 | 6 | -1.186 | -0.186 | -59.49 | 59.50 | +0.6 | +0.9 |
