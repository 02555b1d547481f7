* core schematic for the tone netlist tests
.subckt locsine_tvt inp inn outp outn vbp vdd vss
xmp outn inp sp sp sg13_lv_pmos w=6u l=1u as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmn outp inn sn sn sg13_lv_pmos w=6u l=1u as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrs sp sn vss rppd w=0.5e-6 l=30.7e-6
cw_outp outp vss 30f
.ends locsine_tvt
