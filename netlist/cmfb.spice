* continuous-time common-mode feedback: differential-difference pairs, no resistive sensing
* vcmfb drives the controlled share of the fold pull-downs, twice the diode here; a slow second pair
* integrates the remaining error, so the common mode no longer moves with the current that share absorbs

.subckt locsine_cmfb op on vcm vcmfb vbpt vbnb vdd vss

* tails, 10 uA each at 27 C
xmta ta vbpt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmtb tb vbpt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* op and on each against vcm, weak inversion, wide so that the tails keep their margin at ss_hot;
* wells tied to sources
xmpa na op ta ta sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmra vcmfb vcm ta ta sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmpb na on tb tb sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmrb vcmfb vcm tb tb sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* part of the balance current bypasses the diode, which raises the loop's gain without a larger
* controlled device; the integrator's source adds to the diode what the bypass takes beyond it
xms vcmfb vbnb vss vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* replica of one finger of the controlled pull-down on the output; the other side's diode takes its
* whole current, so that it stays saturated at the fast, hot crossing
xmd vcmfb vcmfb vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xma na na vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* integrator: a small pair of the same kind into a mirror, its output held by a capacitor
xmia ia vbpt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib ib vbpt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpia mi op ia ia sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmria si vcm ia ia sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpib mi on ib ib sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrib si vcm ib ib sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmi mi mi vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmni si mi vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsi si vss cap_cmim w=24u l=24u

* integrator output: two fingers of the mirror, so that si sits near mi, into a pmos mirror onto
* vcmfb; long and strongly inverted for a small transconductance
xmio pi si vss vss sg13_lv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpi pi pi vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpo vcmfb pi vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends locsine_cmfb
