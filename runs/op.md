# op

Made by `python3 benches/blocks.py op` (make op) on 2026-12-22 03:15 UTC.

Least margin vds - vdss of each device over 500 to 700 ns of a whole-circuit transient at the
corner's trimmed code (schematic, sequencer running, reference pair 54.7 mV), so the signal peaks
are included. The aim is 50 mV. Switches, logic, the cascode-bias triode replica, the lead bias resistors and
the lead gate capacitors are left out.

## tt (code 7)

49 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgn | 8.1 |
| xdut.xfy.xmgp | 9.4 |
| xdut.xfx.xmgp | 14.2 |
| xdut.xfx.xmgn | 15.4 |
| xdut.xfy.xmfp | 25.9 |
| xdut.xfy.xmfn | 26.0 |
| xdut.xfx.xmfn | 28.0 |
| xdut.xfx.xmfp | 28.0 |
| xdut.xgc0.xmp | 40.5 |
| xdut.xgc1.xmp | 40.5 |
| xdut.xgc2.xmp | 40.5 |
| xdut.xgc3.xmp | 40.5 |
| xdut.xgc4.xmp | 40.5 |
| xdut.xgc5.xmp | 40.5 |
| xdut.xgc6.xmp | 40.5 |
| xdut.xgc7.xmp | 40.5 |
| xdut.xgc8.xmp | 40.5 |
| xdut.xgc9.xmp | 40.5 |
| xdut.xgc0.xmn | 42.0 |
| xdut.xgc1.xmn | 42.0 |
| xdut.xgc2.xmn | 42.0 |
| xdut.xgc3.xmn | 42.0 |
| xdut.xgc4.xmn | 42.0 |
| xdut.xgc5.xmn | 42.0 |
| xdut.xgc6.xmn | 42.0 |
| xdut.xgc7.xmn | 42.0 |
| xdut.xgc8.xmn | 42.0 |
| xdut.xgc9.xmn | 42.0 |
| xdut.xgd0.xmp | 47.9 |
| xdut.xgd1.xmp | 47.9 |
| xdut.xgd2.xmp | 47.9 |
| xdut.xgd3.xmp | 47.9 |
| xdut.xgd4.xmp | 47.9 |
| xdut.xgd5.xmp | 47.9 |
| xdut.xgd6.xmp | 47.9 |
| xdut.xgd7.xmp | 47.9 |
| xdut.xgd8.xmp | 47.9 |
| xdut.xgd9.xmp | 47.9 |
| xdut.xgd0.xmn | 49.3 |
| xdut.xgd1.xmn | 49.3 |
| xdut.xgd2.xmn | 49.3 |
| xdut.xgd3.xmn | 49.3 |
| xdut.xgd4.xmn | 49.3 |
| xdut.xgd5.xmn | 49.3 |
| xdut.xgd6.xmn | 49.3 |
| xdut.xgd7.xmn | 49.3 |
| xdut.xgd8.xmn | 49.3 |
| xdut.xgd9.xmn | 49.3 |
| xdut.xtvt.xmn0 | 49.4 |

## ss_hot (code 12)

100 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgn | -14.4 |
| xdut.xfy.xmgp | -12.7 |
| xdut.xfx.xmgp | -7.6 |
| xdut.xfx.xmgn | -6.1 |
| xdut.xfy.xmfp | 3.0 |
| xdut.xfy.xmfn | 3.2 |
| xdut.xgd0.xmtp | 4.1 |
| xdut.xgd1.xmtp | 4.1 |
| xdut.xgd2.xmtp | 4.1 |
| xdut.xgd3.xmtp | 4.1 |
| xdut.xgd4.xmtp | 4.1 |
| xdut.xgd5.xmtp | 4.1 |
| xdut.xgd6.xmtp | 4.1 |
| xdut.xgd7.xmtp | 4.1 |
| xdut.xgd8.xmtp | 4.1 |
| xdut.xgd9.xmtp | 4.1 |
| xdut.xfx.xmfn | 5.1 |
| xdut.xfx.xmfp | 5.3 |
| xdut.xgd0.xmtn | 5.9 |
| xdut.xgd1.xmtn | 5.9 |
| xdut.xgd2.xmtn | 5.9 |
| xdut.xgd3.xmtn | 5.9 |
| xdut.xgd4.xmtn | 5.9 |
| xdut.xgd5.xmtn | 5.9 |
| xdut.xgd6.xmtn | 5.9 |
| xdut.xgd7.xmtn | 5.9 |
| xdut.xgd8.xmtn | 5.9 |
| xdut.xgd9.xmtn | 5.9 |
| xdut.xbuf.xmsn | 7.8 |
| xdut.xbuf.xmsp | 9.5 |
| xdut.xgc0.xmtp | 10.3 |
| xdut.xgc1.xmtp | 10.3 |
| xdut.xgc2.xmtp | 10.3 |
| xdut.xgc3.xmtp | 10.3 |
| xdut.xgc4.xmtp | 10.3 |
| xdut.xgc5.xmtp | 10.3 |
| xdut.xgc6.xmtp | 10.3 |
| xdut.xgc7.xmtp | 10.3 |
| xdut.xgc8.xmtp | 10.3 |
| xdut.xgc9.xmtp | 10.3 |
| xdut.xgb0.xmtn | 10.3 |
| xdut.xgb1.xmtn | 10.3 |
| xdut.xgc0.xmtn | 12.0 |
| xdut.xgc1.xmtn | 12.0 |
| xdut.xgc2.xmtn | 12.0 |
| xdut.xgc3.xmtn | 12.0 |
| xdut.xgc4.xmtn | 12.0 |
| xdut.xgc5.xmtn | 12.0 |
| xdut.xgc6.xmtn | 12.0 |
| xdut.xgc7.xmtn | 12.0 |
| xdut.xgc8.xmtn | 12.0 |
| xdut.xgc9.xmtn | 12.0 |
| xdut.xgb0.xmtp | 12.0 |
| xdut.xgb1.xmtp | 12.0 |
| xdut.xbias.xmn5 | 17.8 |
| xdut.xtvt.xmt3n | 31.6 |
| xdut.xtvt.xmt3p | 31.6 |
| xdut.xfx.xmcp | 31.7 |
| xdut.xbias.xmn6d | 32.3 |
| xdut.xtvt.xmt0n | 32.9 |
| xdut.xfx.xmcn | 32.9 |
| xdut.xfy.xmbp | 33.7 |
| xdut.xfy.xmbn | 33.7 |
| xdut.xtvt.xmt0p | 33.8 |
| xdut.xtvt.xmt1n | 34.1 |
| xdut.xtvt.xmt1p | 34.1 |
| xdut.xtvt.xmt2n | 34.1 |
| xdut.xfx.xmbp | 34.2 |
| xdut.xtvt.xmt2p | 34.2 |
| xdut.xfx.xmbn | 34.5 |
| xdut.xfy.xmcn | 36.0 |
| xdut.xmrxn | 36.8 |
| xdut.xmrxp | 36.9 |
| xdut.xfy.xmcp | 37.1 |
| xdut.xmryp | 38.3 |
| xdut.xmryn | 38.3 |
| xdut.xcy.xmtb | 38.7 |
| xdut.xcy.xmta | 39.3 |
| xdut.xcx.xmta | 43.3 |
| xdut.xcx.xmtb | 43.8 |
| xdut.xgc0.xmp | 47.5 |
| xdut.xgc1.xmp | 47.5 |
| xdut.xgc2.xmp | 47.5 |
| xdut.xgc3.xmp | 47.5 |
| xdut.xgc4.xmp | 47.5 |
| xdut.xgc5.xmp | 47.5 |
| xdut.xgc6.xmp | 47.5 |
| xdut.xgc7.xmp | 47.5 |
| xdut.xgc8.xmp | 47.5 |
| xdut.xgc9.xmp | 47.5 |
| xdut.xgc0.xmn | 48.8 |
| xdut.xgc1.xmn | 48.8 |
| xdut.xgc2.xmn | 48.8 |
| xdut.xgc3.xmn | 48.8 |
| xdut.xgc4.xmn | 48.8 |
| xdut.xgc5.xmn | 48.8 |
| xdut.xgc6.xmn | 48.8 |
| xdut.xgc7.xmn | 48.8 |
| xdut.xgc8.xmn | 48.8 |
| xdut.xgc9.xmn | 48.8 |

## ss_cold (code 11)

26 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbuf.xmsp | 15.3 |
| xdut.xbuf.xmsn | 15.3 |
| xdut.xfy.xmfn | 39.0 |
| xdut.xfy.xmfp | 39.0 |
| xdut.xgd0.xmtn | 42.5 |
| xdut.xgd1.xmtn | 42.5 |
| xdut.xgd2.xmtn | 42.5 |
| xdut.xgd3.xmtn | 42.5 |
| xdut.xgd4.xmtn | 42.5 |
| xdut.xgd5.xmtn | 42.5 |
| xdut.xgd6.xmtn | 42.5 |
| xdut.xgd7.xmtn | 42.5 |
| xdut.xgd8.xmtn | 42.5 |
| xdut.xgd9.xmtn | 42.5 |
| xdut.xgd0.xmtp | 42.8 |
| xdut.xgd1.xmtp | 42.8 |
| xdut.xgd2.xmtp | 42.8 |
| xdut.xgd3.xmtp | 42.8 |
| xdut.xgd4.xmtp | 42.8 |
| xdut.xgd5.xmtp | 42.8 |
| xdut.xgd6.xmtp | 42.8 |
| xdut.xgd7.xmtp | 42.8 |
| xdut.xgd8.xmtp | 42.8 |
| xdut.xgd9.xmtp | 42.8 |
| xdut.xfx.xmfp | 42.9 |
| xdut.xfx.xmfn | 42.9 |

## ff_cold (code 3)

65 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgn | -4.4 |
| xdut.xfy.xmgp | -3.9 |
| xdut.xfx.xmgp | 1.7 |
| xdut.xfx.xmgn | 1.8 |
| xdut.xfy.xmfp | 22.5 |
| xdut.xfy.xmfn | 22.5 |
| xdut.xgc0.xmp | 22.7 |
| xdut.xgc1.xmp | 22.7 |
| xdut.xgc2.xmp | 22.7 |
| xdut.xgc3.xmp | 22.7 |
| xdut.xgc4.xmp | 22.7 |
| xdut.xgc5.xmp | 22.7 |
| xdut.xgc6.xmp | 22.7 |
| xdut.xgc7.xmp | 22.7 |
| xdut.xgc8.xmp | 22.7 |
| xdut.xgc9.xmp | 22.7 |
| xdut.xgc0.xmn | 23.9 |
| xdut.xgc1.xmn | 23.9 |
| xdut.xgc2.xmn | 23.9 |
| xdut.xgc3.xmn | 23.9 |
| xdut.xgc4.xmn | 23.9 |
| xdut.xgc5.xmn | 23.9 |
| xdut.xgc6.xmn | 23.9 |
| xdut.xgc7.xmn | 23.9 |
| xdut.xgc8.xmn | 23.9 |
| xdut.xgc9.xmn | 23.9 |
| xdut.xfx.xmfn | 24.9 |
| xdut.xfx.xmfp | 24.9 |
| xdut.xgd0.xmp | 29.8 |
| xdut.xgd1.xmp | 29.8 |
| xdut.xgd2.xmp | 29.8 |
| xdut.xgd3.xmp | 29.8 |
| xdut.xgd4.xmp | 29.8 |
| xdut.xgd5.xmp | 29.8 |
| xdut.xgd6.xmp | 29.8 |
| xdut.xgd7.xmp | 29.8 |
| xdut.xgd8.xmp | 29.8 |
| xdut.xgd9.xmp | 29.8 |
| xdut.xgd0.xmn | 31.3 |
| xdut.xgd1.xmn | 31.3 |
| xdut.xgd2.xmn | 31.3 |
| xdut.xgd3.xmn | 31.3 |
| xdut.xgd4.xmn | 31.3 |
| xdut.xgd5.xmn | 31.3 |
| xdut.xgd6.xmn | 31.3 |
| xdut.xgd7.xmn | 31.3 |
| xdut.xgd8.xmn | 31.3 |
| xdut.xgd9.xmn | 31.3 |
| xdut.xtvt.xmp0 | 40.3 |
| xdut.xtvt.xmn0 | 40.3 |
| xdut.xgb0.xmn | 40.4 |
| xdut.xgb1.xmn | 40.4 |
| xdut.xtvt.xmn1 | 40.8 |
| xdut.xtvt.xmp1 | 40.9 |
| xdut.xgb0.xmp | 41.6 |
| xdut.xgb1.xmp | 41.6 |
| xdut.xtvt.xmn2 | 42.9 |
| xdut.xtvt.xmp2 | 43.2 |
| xdut.xbias.xmn6d | 45.7 |
| xdut.xfy.xmbn | 45.9 |
| xdut.xfy.xmbp | 46.0 |
| xdut.xfx.xmbp | 46.8 |
| xdut.xfx.xmbn | 46.9 |
| xdut.xtvt.xmp3 | 48.5 |
| xdut.xtvt.xmn3 | 48.6 |

