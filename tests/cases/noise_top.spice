* top level for the noise role tests
.subckt locsine vdda vss outp outn
xbias iref vbp vbn vdda vss locsine_bias
xfx fxp fxn xp xn vcmx vbnc vbpc vbpl vdda vss locsine_fold
xgb xn xp fxp fxn vbp vbn vdda vss
+ locsine_gm
xtvt vrefp vrefn fxp fxn vbp vdda vss locsine_tvt
xmrxp fxp vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xrxp xp cxp vss rppd w=4e-6 l=2.6e-6
xcxp cxp vss cap_cmim w=31.6u l=31.6u
.ends locsine
