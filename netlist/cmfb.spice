* continuous-time common-mode feedback: differential-difference pairs, no resistive sensing
* vcmfb drives the controlled fifth of the fold pull-downs, twice the diode here

.subckt locsine_cmfb op on vcm vcmfb vbpt vbnb vdd vss

* tails, 10 uA each at 27 C
xmta ta vbpt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmtb tb vbpt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* op and on each against vcm, weak inversion; wells tied to sources
xmpa na op ta ta sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmra vcmfb vcm ta ta sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpb na on tb tb sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrb vcmfb vcm tb tb sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* 7.5 of the 10 uA balance current bypasses the diode, which raises the loop's gain fourfold
* without a larger controlled device
xms vcmfb vbnb vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmsa na vbnb vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* replica of one finger of the controlled pull-down on the output, dummy on the other side
xmd vcmfb vcmfb vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xma na na vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends locsine_cmfb
