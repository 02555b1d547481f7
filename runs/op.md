# op

Made by `python3 benches/blocks.py op` (make op) on 2026-12-22 06:37 UTC.

Least margin vds - vdss of each device over 200 ns of a whole-circuit transient at the corner's
trimmed code (schematic, sequencer running, reference pair 57.2 mV), so the signal peaks are
included. The aim is 50 mV. Switches, logic, the cascode-bias triode replica and the phase-lead
gate capacitors with their bias resistors are left out.

## tt (code 7, 500 to 700 ns)

51 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xgc0.xmp | 27.8 |
| xdut.xgc1.xmp | 27.8 |
| xdut.xgc2.xmp | 27.8 |
| xdut.xgc3.xmp | 27.8 |
| xdut.xgc4.xmp | 27.8 |
| xdut.xgc5.xmp | 27.8 |
| xdut.xgc6.xmp | 27.8 |
| xdut.xgc7.xmp | 27.8 |
| xdut.xgc8.xmp | 27.8 |
| xdut.xgc9.xmp | 27.8 |
| xdut.xgc0.xmn | 27.8 |
| xdut.xgc1.xmn | 27.8 |
| xdut.xgc2.xmn | 27.8 |
| xdut.xgc3.xmn | 27.8 |
| xdut.xgc4.xmn | 27.8 |
| xdut.xgc5.xmn | 27.8 |
| xdut.xgc6.xmn | 27.8 |
| xdut.xgc7.xmn | 27.8 |
| xdut.xgc8.xmn | 27.8 |
| xdut.xgc9.xmn | 27.8 |
| xdut.xfy.xmgp | 31.4 |
| xdut.xfy.xmgn | 31.4 |
| xdut.xgd0.xmn | 34.7 |
| xdut.xgd1.xmn | 34.7 |
| xdut.xgd2.xmn | 34.7 |
| xdut.xgd3.xmn | 34.7 |
| xdut.xgd4.xmn | 34.7 |
| xdut.xgd5.xmn | 34.7 |
| xdut.xgd6.xmn | 34.7 |
| xdut.xgd7.xmn | 34.7 |
| xdut.xgd8.xmn | 34.7 |
| xdut.xgd9.xmn | 34.7 |
| xdut.xgd0.xmp | 34.7 |
| xdut.xgd1.xmp | 34.7 |
| xdut.xgd2.xmp | 34.7 |
| xdut.xgd3.xmp | 34.7 |
| xdut.xgd4.xmp | 34.7 |
| xdut.xgd5.xmp | 34.7 |
| xdut.xgd6.xmp | 34.7 |
| xdut.xgd7.xmp | 34.7 |
| xdut.xgd8.xmp | 34.7 |
| xdut.xgd9.xmp | 34.7 |
| xdut.xfx.xmgn | 36.5 |
| xdut.xfx.xmgp | 36.5 |
| xdut.xgb0.xmn | 46.7 |
| xdut.xgb1.xmn | 46.7 |
| xdut.xgb0.xmp | 46.7 |
| xdut.xgb1.xmp | 46.7 |
| xdut.xfy.xmfn | 48.7 |
| xdut.xfy.xmfp | 48.8 |
| xdut.xtvt.xmn0 | 49.6 |

## ss_hot (code 12, 500 to 700 ns)

118 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xfy.xmgn | 7.6 |
| xdut.xfy.xmgp | 7.6 |
| xdut.xfx.xmgn | 12.7 |
| xdut.xfx.xmgp | 12.8 |
| xdut.xfx.xmcp | 17.6 |
| xdut.xfx.xmcn | 17.6 |
| xdut.xfy.xmcp | 21.4 |
| xdut.xfy.xmcn | 21.4 |
| xdut.xgd0.xmtp | 26.9 |
| xdut.xgd1.xmtp | 26.9 |
| xdut.xgd2.xmtp | 26.9 |
| xdut.xgd3.xmtp | 26.9 |
| xdut.xgd4.xmtp | 26.9 |
| xdut.xgd5.xmtp | 26.9 |
| xdut.xgd6.xmtp | 26.9 |
| xdut.xgd7.xmtp | 26.9 |
| xdut.xgd8.xmtp | 26.9 |
| xdut.xgd9.xmtp | 26.9 |
| xdut.xgd0.xmtn | 26.9 |
| xdut.xgd1.xmtn | 26.9 |
| xdut.xgd2.xmtn | 26.9 |
| xdut.xgd3.xmtn | 26.9 |
| xdut.xgd4.xmtn | 26.9 |
| xdut.xgd5.xmtn | 26.9 |
| xdut.xgd6.xmtn | 26.9 |
| xdut.xgd7.xmtn | 26.9 |
| xdut.xgd8.xmtn | 26.9 |
| xdut.xgd9.xmtn | 26.9 |
| xdut.xfy.xmfn | 27.5 |
| xdut.xfy.xmfp | 27.5 |
| xdut.xbuf.xmsn | 29.0 |
| xdut.xbuf.xmsp | 29.0 |
| xdut.xfx.xmfp | 29.5 |
| xdut.xfx.xmfn | 29.5 |
| xdut.xtvt.xmt3n | 31.3 |
| xdut.xtvt.xmt3p | 31.4 |
| xdut.xfy.xmbp | 31.6 |
| xdut.xfy.xmbn | 31.6 |
| xdut.xgc0.xmtn | 31.7 |
| xdut.xgc1.xmtn | 31.7 |
| xdut.xgc2.xmtn | 31.7 |
| xdut.xgc3.xmtn | 31.7 |
| xdut.xgc4.xmtn | 31.7 |
| xdut.xgc5.xmtn | 31.7 |
| xdut.xgc6.xmtn | 31.7 |
| xdut.xgc7.xmtn | 31.7 |
| xdut.xgc8.xmtn | 31.7 |
| xdut.xgc9.xmtn | 31.7 |
| xdut.xgc0.xmtp | 31.7 |
| xdut.xgc1.xmtp | 31.7 |
| xdut.xgc2.xmtp | 31.7 |
| xdut.xgc3.xmtp | 31.7 |
| xdut.xgc4.xmtp | 31.7 |
| xdut.xgc5.xmtp | 31.7 |
| xdut.xgc6.xmtp | 31.7 |
| xdut.xgc7.xmtp | 31.7 |
| xdut.xgc8.xmtp | 31.7 |
| xdut.xgc9.xmtp | 31.7 |
| xdut.xgb0.xmtp | 31.8 |
| xdut.xgb1.xmtp | 31.8 |
| xdut.xgb0.xmtn | 31.8 |
| xdut.xgb1.xmtn | 31.8 |
| xdut.xfx.xmbp | 31.9 |
| xdut.xfx.xmbn | 32.0 |
| xdut.xbias.xmn6d | 32.5 |
| xdut.xtvt.xmt0n | 32.8 |
| xdut.xtvt.xmt0p | 33.4 |
| xdut.xgc0.xmp | 33.5 |
| xdut.xgc1.xmp | 33.5 |
| xdut.xgc2.xmp | 33.5 |
| xdut.xgc3.xmp | 33.5 |
| xdut.xgc4.xmp | 33.5 |
| xdut.xgc5.xmp | 33.5 |
| xdut.xgc6.xmp | 33.5 |
| xdut.xgc7.xmp | 33.5 |
| xdut.xgc8.xmp | 33.5 |
| xdut.xgc9.xmp | 33.5 |
| xdut.xgc0.xmn | 33.5 |
| xdut.xgc1.xmn | 33.5 |
| xdut.xgc2.xmn | 33.5 |
| xdut.xgc3.xmn | 33.5 |
| xdut.xgc4.xmn | 33.5 |
| xdut.xgc5.xmn | 33.5 |
| xdut.xgc6.xmn | 33.5 |
| xdut.xgc7.xmn | 33.5 |
| xdut.xgc8.xmn | 33.5 |
| xdut.xgc9.xmn | 33.5 |
| xdut.xtvt.xmt1n | 33.8 |
| xdut.xtvt.xmt2n | 33.8 |
| xdut.xtvt.xmt1p | 33.8 |
| xdut.xtvt.xmt2p | 33.9 |
| xdut.xmrxn | 36.2 |
| xdut.xmrxp | 36.2 |
| xdut.xmryp | 37.7 |
| xdut.xmryn | 37.7 |
| xdut.xgd0.xmn | 37.9 |
| xdut.xgd1.xmn | 37.9 |
| xdut.xgd2.xmn | 37.9 |
| xdut.xgd3.xmn | 37.9 |
| xdut.xgd4.xmn | 37.9 |
| xdut.xgd5.xmn | 37.9 |
| xdut.xgd6.xmn | 37.9 |
| xdut.xgd7.xmn | 37.9 |
| xdut.xgd8.xmn | 37.9 |
| xdut.xgd9.xmn | 37.9 |
| xdut.xgd0.xmp | 37.9 |
| xdut.xgd1.xmp | 37.9 |
| xdut.xgd2.xmp | 37.9 |
| xdut.xgd3.xmp | 37.9 |
| xdut.xgd4.xmp | 37.9 |
| xdut.xgd5.xmp | 37.9 |
| xdut.xgd6.xmp | 37.9 |
| xdut.xgd7.xmp | 37.9 |
| xdut.xgd8.xmp | 37.9 |
| xdut.xgd9.xmp | 37.9 |
| xdut.xbias.xmn5 | 38.0 |
| xdut.xcy.xmta | 46.9 |
| xdut.xcy.xmtb | 47.0 |

## ss_cold (code 11, 500 to 700 ns)

2 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xbuf.xmsn | 37.2 |
| xdut.xbuf.xmsp | 37.2 |
| xdut.xfx.xmcp | 57.3 |
| xdut.xfx.xmcn | 57.4 |
| xdut.xgc0.xmp | 60.5 |

## ff_cold (code 3, 500 to 700 ns)

65 of 178 devices below 50 mV.

| device | margin (mV) |
|---|---|
| xdut.xgc0.xmn | 13.3 |
| xdut.xgc1.xmn | 13.3 |
| xdut.xgc2.xmn | 13.3 |
| xdut.xgc3.xmn | 13.3 |
| xdut.xgc4.xmn | 13.3 |
| xdut.xgc5.xmn | 13.3 |
| xdut.xgc6.xmn | 13.3 |
| xdut.xgc7.xmn | 13.3 |
| xdut.xgc8.xmn | 13.3 |
| xdut.xgc9.xmn | 13.3 |
| xdut.xgc0.xmp | 13.3 |
| xdut.xgc1.xmp | 13.3 |
| xdut.xgc2.xmp | 13.3 |
| xdut.xgc3.xmp | 13.3 |
| xdut.xgc4.xmp | 13.3 |
| xdut.xgc5.xmp | 13.3 |
| xdut.xgc6.xmp | 13.3 |
| xdut.xgc7.xmp | 13.3 |
| xdut.xgc8.xmp | 13.3 |
| xdut.xgc9.xmp | 13.3 |
| xdut.xfy.xmgp | 14.8 |
| xdut.xfy.xmgn | 14.8 |
| xdut.xfx.xmgp | 18.4 |
| xdut.xfx.xmgn | 18.4 |
| xdut.xgd0.xmn | 19.5 |
| xdut.xgd1.xmn | 19.5 |
| xdut.xgd2.xmn | 19.5 |
| xdut.xgd3.xmn | 19.5 |
| xdut.xgd4.xmn | 19.5 |
| xdut.xgd5.xmn | 19.5 |
| xdut.xgd6.xmn | 19.5 |
| xdut.xgd7.xmn | 19.5 |
| xdut.xgd8.xmn | 19.5 |
| xdut.xgd9.xmn | 19.5 |
| xdut.xgd0.xmp | 19.6 |
| xdut.xgd1.xmp | 19.6 |
| xdut.xgd2.xmp | 19.6 |
| xdut.xgd3.xmp | 19.6 |
| xdut.xgd4.xmp | 19.6 |
| xdut.xgd5.xmp | 19.6 |
| xdut.xgd6.xmp | 19.6 |
| xdut.xgd7.xmp | 19.6 |
| xdut.xgd8.xmp | 19.6 |
| xdut.xgd9.xmp | 19.6 |
| xdut.xgb0.xmp | 30.3 |
| xdut.xgb1.xmp | 30.3 |
| xdut.xgb0.xmn | 30.4 |
| xdut.xgb1.xmn | 30.4 |
| xdut.xtvt.xmp0 | 39.8 |
| xdut.xtvt.xmn0 | 39.8 |
| xdut.xtvt.xmn1 | 40.0 |
| xdut.xtvt.xmp1 | 40.2 |
| xdut.xtvt.xmn2 | 41.7 |
| xdut.xfy.xmfn | 41.9 |
| xdut.xfy.xmfp | 41.9 |
| xdut.xtvt.xmp2 | 42.2 |
| xdut.xfx.xmfp | 44.0 |
| xdut.xfx.xmfn | 44.1 |
| xdut.xfy.xmbn | 45.2 |
| xdut.xfy.xmbp | 45.3 |
| xdut.xbias.xmn6d | 45.9 |
| xdut.xfx.xmbp | 45.9 |
| xdut.xfx.xmbn | 45.9 |
| xdut.xtvt.xmn3 | 47.0 |
| xdut.xtvt.xmp3 | 47.3 |

