* locsine: 20 MHz stepped-sine stimulus, time-variant input, ota-c biquad, source-follower buffer
* the sequencer is the synthesised kit-cell netlist that make seq writes

.include ../build/locsine_seq.spice

.subckt locsine vdda vss vddd clk rst_n trim0 trim1 trim2 trim3 iref vcm vrefp vrefn outp outn

* bias and sequencer
xbias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdda vss locsine_bias
xseq vddd vss clk rst_n pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 locsine_seq

* input, 31 cells into x
xtvt vrefp vrefn vcm pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 fxp fxn vbp vdda vss
+ locsine_tvt

* damping gmb, 2 units from x back to x
xgb0 xn xp fxp fxn vbp vdda vss locsine_gm
xgb1 xn xp fxp fxn vbp vdda vss locsine_gm

* gmd, 10 units from y back to x
xgd0 yn yp fxp fxn vbp vdda vss locsine_gm
xgd1 yn yp fxp fxn vbp vdda vss locsine_gm
xgd2 yn yp fxp fxn vbp vdda vss locsine_gm
xgd3 yn yp fxp fxn vbp vdda vss locsine_gm
xgd4 yn yp fxp fxn vbp vdda vss locsine_gm
xgd5 yn yp fxp fxn vbp vdda vss locsine_gm
xgd6 yn yp fxp fxn vbp vdda vss locsine_gm
xgd7 yn yp fxp fxn vbp vdda vss locsine_gm
xgd8 yn yp fxp fxn vbp vdda vss locsine_gm
xgd9 yn yp fxp fxn vbp vdda vss locsine_gm

* gmc, 10 units from x to y
xgc0 xp xn fyp fyn vbp vdda vss locsine_gm
xgc1 xp xn fyp fyn vbp vdda vss locsine_gm
xgc2 xp xn fyp fyn vbp vdda vss locsine_gm
xgc3 xp xn fyp fyn vbp vdda vss locsine_gm
xgc4 xp xn fyp fyn vbp vdda vss locsine_gm
xgc5 xp xn fyp fyn vbp vdda vss locsine_gm
xgc6 xp xn fyp fyn vbp vdda vss locsine_gm
xgc7 xp xn fyp fyn vbp vdda vss locsine_gm
xgc8 xp xn fyp fyn vbp vdda vss locsine_gm
xgc9 xp xn fyp fyn vbp vdda vss locsine_gm

* returns of the tail current, one per fold node: 127 cells at x, 80 at y, in 2u fingers of 16
* cells; the degeneration drops at most 0.2 V at code 15 with slow passives, and the channel, narrow
* for a low transconductance, takes the headroom that is left
xmrxp fxp vbr rxp vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmrxn fxn vbr rxn vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xrrxp rxp vss vss rppd w=1e-6 l=5.58e-6
xrrxn rxn vss vss rppd w=1e-6 l=5.58e-6
xmryp fyp vbr ryp vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmryn fyn vbr ryn vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xrryp ryp vss vss rppd w=1e-6 l=8.92e-6
xrryn ryn vss vss rppd w=1e-6 l=8.92e-6

* fold stages with their phase leads, and their common-mode loops
xfx fxp fxn xp xn yn yp vcmx vbps vbcg vbnc vbnb vdda vss locsine_fold
xfy fyp fyn yp yn xp xn vcmy vbps vbcg vbnc vbnb vdda vss locsine_fold
xcx xp xn vcm vcmx vbpt vbnb vdda vss locsine_cmfb
xcy yp yn vcm vcmy vbpt vbnb vdda vss locsine_cmfb

* integrating capacitors, 1.5 pF, each with a 73 ohm series resistor: its lead grows with the
* passives, where the gate-capacitance lead of the fold stages shrinks
xrxp xp cxp vss rppd w=8e-6 l=2.25e-6
xrxn xn cxn vss rppd w=8e-6 l=2.25e-6
xryp yp cyp vss rppd w=8e-6 l=2.25e-6
xryn yn cyn vss rppd w=8e-6 l=2.25e-6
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
cw_vbr vbr vss 30f
cw_vbcg vbcg vss 20f

.ends locsine
