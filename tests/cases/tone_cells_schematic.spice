* The cells of bench tone
* locsine_tvt
.subckt locsine_tvt inp inn outp outn vbp vdd vss
xmp outn inp sp sp sg13_lv_pmos w=6u l=1u as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmn outp inn sn sn sg13_lv_pmos w=6u l=1u as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrs sp sn vss rppd w=0.5e-6 l=30.7e-6
cw_outp outp vss 30f

.ends locsine_tvt

* locsine_buffer
.subckt locsine_buffer inp inn outp outn vbpb vdd vss
xmsp outp vbpb vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
.ends locsine_buffer
