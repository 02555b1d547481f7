* time-variant input transconductor: four units of 12, 10, 7 and 2 unit cells, 31 in all
* every unit stays biased; its inputs go to the reference pair, either way round, or to vcm
* the tail current leaves through outp and outn; the fold stage returns it

.subckt locsine_tvt vrefp vrefn vcm pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3
+ outp outn vbp vdd vss

* input switches of each unit
xsip0p ip0 pos0 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip0n ip0 neg0 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip0z ip0 zero0 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin0p in0 pos0 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin0n in0 neg0 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin0z in0 zero0 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip1p ip1 pos1 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip1n ip1 neg1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip1z ip1 zero1 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin1p in1 pos1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin1n in1 neg1 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin1z in1 zero1 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip2p ip2 pos2 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip2n ip2 neg2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip2z ip2 zero2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin2p in2 pos2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin2n in2 neg2 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin2z in2 zero2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip3p ip3 pos3 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip3n ip3 neg3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip3z ip3 zero3 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin3p in3 pos3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin3n in3 neg3 vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin3z in3 zero3 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* a unit cell is one 1.94u/1u tail finger to each source, two 3.88u/1u into the centre tap and one
* 0.48u/1u pair finger on each side, 2.5/31 of a unit transconductor at its current density; each unit's
* degeneration is 380 um of rppd over its cell count, in halves on each side of the centre tap

* unit 0, 12 cells
xmt0p sp0 vbp vdd vdd sg13_lv_pmos w=23.28u l=1u ng=12 as=5.005p ad=4.423p ps=32.32u pd=27.84u
xmt0n sn0 vbp vdd vdd sg13_lv_pmos w=23.28u l=1u ng=12 as=5.005p ad=4.423p ps=32.32u pd=27.84u
xmt0c st0 vbp vdd vdd sg13_lv_pmos w=93.12u l=1u ng=24 as=18.86p ad=17.69p ps=110.6u pd=102.24u
xmp0 outn ip0 sp0 sp0 sg13_lv_pmos w=5.76u l=1u ng=12 as=1.238p ad=1.094p ps=11.88u pd=10.32u
xmn0 outp in0 sn0 sn0 sg13_lv_pmos w=5.76u l=1u ng=12 as=1.238p ad=1.094p ps=11.88u pd=10.32u
xrs0p st0 sp0 vss rppd w=0.5e-6 l=15.83e-6
xrs0n st0 sn0 vss rppd w=0.5e-6 l=15.83e-6

* unit 1, 10 cells
xmt1p sp1 vbp vdd vdd sg13_lv_pmos w=19.4u l=1u ng=10 as=4.268p ad=3.686p ps=27.68u pd=23.2u
xmt1n sn1 vbp vdd vdd sg13_lv_pmos w=19.4u l=1u ng=10 as=4.268p ad=3.686p ps=27.68u pd=23.2u
xmt1c st1 vbp vdd vdd sg13_lv_pmos w=77.6u l=1u ng=20 as=15.91p ad=14.74p ps=93.56u pd=85.2u
xmp1 outn ip1 sp1 sp1 sg13_lv_pmos w=4.8u l=1u ng=10 as=1.056p ad=0.912p ps=10.16u pd=8.6u
xmn1 outp in1 sn1 sn1 sg13_lv_pmos w=4.8u l=1u ng=10 as=1.056p ad=0.912p ps=10.16u pd=8.6u
xrs1p st1 sp1 vss rppd w=0.5e-6 l=19e-6
xrs1n st1 sn1 vss rppd w=0.5e-6 l=19e-6

* unit 2, 7 cells
xmt2p sp2 vbp vdd vdd sg13_lv_pmos w=13.58u l=1u ng=7 as=2.871p ad=2.871p ps=18.48u pd=18.48u
xmt2n sn2 vbp vdd vdd sg13_lv_pmos w=13.58u l=1u ng=7 as=2.871p ad=2.871p ps=18.48u pd=18.48u
xmt2c st2 vbp vdd vdd sg13_lv_pmos w=54.32u l=1u ng=14 as=11.48p ad=10.32p ps=68u pd=59.64u
xmp2 outn ip2 sp2 sp2 sg13_lv_pmos w=3.36u l=1u ng=7 as=0.7104p ad=0.7104p ps=6.8u pd=6.8u
xmn2 outp in2 sn2 sn2 sg13_lv_pmos w=3.36u l=1u ng=7 as=0.7104p ad=0.7104p ps=6.8u pd=6.8u
xrs2p st2 sp2 vss rppd w=0.5e-6 l=27.14e-6
xrs2n st2 sn2 vss rppd w=0.5e-6 l=27.14e-6

* unit 3, 2 cells
xmt3p sp3 vbp vdd vdd sg13_lv_pmos w=3.88u l=1u ng=2 as=1.319p ad=0.7372p ps=9.12u pd=4.64u
xmt3n sn3 vbp vdd vdd sg13_lv_pmos w=3.88u l=1u ng=2 as=1.319p ad=0.7372p ps=9.12u pd=4.64u
xmt3c st3 vbp vdd vdd sg13_lv_pmos w=15.52u l=1u ng=4 as=4.113p ad=2.949p ps=25.4u pd=17.04u
xmp3 outn ip3 sp3 sp3 sg13_lv_pmos w=0.96u l=1u ng=2 as=0.3264p ad=0.1824p ps=3.28u pd=1.72u
xmn3 outp in3 sn3 sn3 sg13_lv_pmos w=0.96u l=1u ng=2 as=0.3264p ad=0.1824p ps=3.28u pd=1.72u
xrs3p st3 sp3 vss rppd w=0.5e-6 l=95e-6
xrs3n st3 sn3 vss rppd w=0.5e-6 l=95e-6

* reference decoupling, 2 pF each
xcdp vrefp vss cap_cmim w=36.5u l=36.5u
xcdn vrefn vss cap_cmim w=36.5u l=36.5u

.ends locsine_tvt
