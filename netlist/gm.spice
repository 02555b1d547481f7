* unit transconductor Gu: eight cells of the input array, degenerated pmos pair with split tails
* and a centre tail
* outp/outn are fold nodes; current into outp rises with inp - inn

.subckt locsine_gm inp inn outp outn vbp vdd vss

* tails, eight cells each: one 1.94u finger to each source and two 3.88u fingers into the
* degeneration's centre tap. The centre tail carries two thirds of the current and its noise splits evenly into both
* sources, so only the split tails reach the differential output.
xmtp sp vbp vdd vdd sg13_lv_pmos w=15.52u l=1u ng=8 as=3.531p ad=2.949p ps=23.04u pd=18.56u
xmtn sn vbp vdd vdd sg13_lv_pmos w=15.52u l=1u ng=8 as=3.531p ad=2.949p ps=23.04u pd=18.56u
xmtc st vbp vdd vdd sg13_lv_pmos w=62.08u l=1u ng=16 as=12.96p ad=11.79p ps=76.52u pd=68.16u

* pair, eight 0.48u cells each, wells tied to sources
xmp outn inp sp sp sg13_lv_pmos w=3.84u l=1u ng=8 as=0.8736p ad=0.7296p ps=8.44u pd=6.88u
xmn outp inn sn sn sg13_lv_pmos w=3.84u l=1u ng=8 as=0.8736p ad=0.7296p ps=8.44u pd=6.88u

* degeneration, 380 um of the cell array over eight cells, in halves on each side of the centre tap
xrsp st sp vss rppd w=0.5e-6 l=23.75e-6
xrsn st sn vss rppd w=0.5e-6 l=23.75e-6

.ends locsine_gm
