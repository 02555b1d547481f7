* locsine: 20 MHz stepped-sine stimulus, time-variant input, ota-c biquad, source-follower buffer
* the sequencer is the synthesised kit-cell netlist that make seq writes

.include ../build/locsine_seq.spice

.subckt locsine vdda vss vddd clk rst_n trim0 trim1 trim2 trim3 iref vcm vrefp vrefn outp outn

* bias and sequencer
xbias iref trim0 trim1 trim2 trim3 vbp vbn vbpl vbpc vbnc vbpb vdda vss locsine_bias
xseq vddd vss clk rst_n pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 locsine_seq

* input, 2.5 units into x
xtvt vrefp vrefn vcm pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 fxp fxn vbp vdda vss
+ locsine_tvt
xmrxp fxp vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xmrxn fxn vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u

* damping gmb, 1 unit from x back to x
xgb xn xp fxp fxn vbp vbn vdda vss locsine_gm

* gmd, 5 units from y back to x
xgd0 yn yp fxp fxn vbp vbn vdda vss locsine_gm
xgd1 yn yp fxp fxn vbp vbn vdda vss locsine_gm
xgd2 yn yp fxp fxn vbp vbn vdda vss locsine_gm
xgd3 yn yp fxp fxn vbp vbn vdda vss locsine_gm
xgd4 yn yp fxp fxn vbp vbn vdda vss locsine_gm

* gmc, 5 units from x to y
xgc0 xp xn fyp fyn vbp vbn vdda vss locsine_gm
xgc1 xp xn fyp fyn vbp vbn vdda vss locsine_gm
xgc2 xp xn fyp fyn vbp vbn vdda vss locsine_gm
xgc3 xp xn fyp fyn vbp vbn vdda vss locsine_gm
xgc4 xp xn fyp fyn vbp vbn vdda vss locsine_gm

* fold stages and their common-mode loops
xfx fxp fxn xp xn vcmx vbnc vbpc vbpl vdda vss locsine_fold
xfy fyp fyn yp yn vcmy vbnc vbpc vbpl vdda vss locsine_fold
xcx xp xn vcm vcmx vbp vdda vss locsine_cmfb
xcy yp yn vcm vcmy vbp vdda vss locsine_cmfb

* integrating capacitors, 1.5 pF, with a series resistor whose lead cancels the fold pole
xrxp xp cxp vss rppd w=4e-6 l=2.6e-6
xrxn xn cxn vss rppd w=4e-6 l=2.6e-6
xryp yp cyp vss rppd w=4e-6 l=2.6e-6
xryn yn cyn vss rppd w=4e-6 l=2.6e-6
xcxp cxp vss cap_cmim w=31.6u l=31.6u
xcxn cxn vss cap_cmim w=31.6u l=31.6u
xcyp cyp vss cap_cmim w=31.6u l=31.6u
xcyn cyn vss cap_cmim w=31.6u l=31.6u

* output buffer
xbuf yp yn outp outn vbpb vdda vss locsine_buffer

* estimated wiring
cw_xp xp vss 40f
cw_xn xn vss 40f
cw_yp yp vss 40f
cw_yn yn vss 40f
cw_fxp fxp vss 20f
cw_fxn fxn vss 20f
cw_fyp fyp vss 15f
cw_fyn fyn vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vbp vbp vss 50f
cw_vbn vbn vss 30f

.ends locsine
