* bias: 4-bit tuning mirror for every transconductor and return, ptat currents for the fold stages,
* common-mode loops and buffer
* iu = iin * (23 + code) / (25 - code)

.subckt locsine_bias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdd vss

* reference input and its copies
xmref iref iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmcopy pa iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa pa pa vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpin din pa vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* fixed parts of the mirror in 1u/4u units, 10 on the input side and 23 on the output side: the
* current steps then grow with the code as the units' tuning exponent falls, from 0.48 to 0.33, which
* holds every code's f0 step near 4% while codes 2 to 13 span the corners
xmin din din vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xmout vbp din vss vss sg13_lv_nmos w=23u l=4u ng=23 as=4.52p ad=4.52p ps=33.04u pd=33.04u

* segments of 1, 2, 4 and 8 units
xmseg0 s0 din vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmseg1 s1 din vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmseg2 s2 din vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmseg3 s3 din vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* segment switches: input side when the bit is low, output side when high
xsi0 s0 tb0 din vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso0 s0 t0 vbp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi1 s1 tb1 din vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso1 s1 t1 vbp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi2 s2 tb2 din vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso2 s2 t2 vbp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsi3 s3 tb3 din vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xso3 s3 t3 vbp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* trim input buffers
xib0p tb0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib0n tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xit0p t0 tb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xit0n t0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xib1p tb1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib1n tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xit1p t1 tb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xit1n t1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xib2p tb2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib2n tb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xit2p t2 tb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xit2n t2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xib3p tb3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib3n tb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xit3p t3 tb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xit3n t3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* iu into the master tail diode, 52 copies of one side of a cell (a 1.94u split finger and a 3.88u
* centre finger, as the cell draws them); each side of a unit's 8 cells carries 2/13 of iu
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=100.88u l=1u ng=52 as=19.75p ad=19.17p ps=125.12u pd=120.64u
xmp0c vbp vbp vdd vdd sg13_lv_pmos w=201.76u l=1u ng=52 as=39.5p ad=38.33p ps=229.88u pd=221.52u

* return bias: 16 cells of tail current, split and centre fingers, into one finger of a return with
* eight times its resistor
xmp1 vbr vbp vdd vdd sg13_lv_pmos w=31.04u l=1u ng=16 as=6.48p ad=5.898p ps=41.6u pd=37.12u
xmp1c vbr vbp vdd vdd sg13_lv_pmos w=62.08u l=1u ng=16 as=12.96p ad=11.79p ps=76.52u pd=68.16u
xmn1 vbr vbr rr vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrr rr vss vss rppd w=1e-6 l=44.6e-6

* ptat diode, 10 uA in fingers of 1.25 uA, for the pull-down, cascode and common-mode bias
xmc2 vbpt iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpt vbpt vbpt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* fold source bias: eight fingers of a source with 1.25 times its resistor; 20 uA slews the four
* sources' gates back from the supply ramp within 100 ns
xmc3 vbps iref vss vss sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmps vbps vbps sps vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xrps vdd sps vss rppd w=1e-6 l=33.75e-6

* pull-down bias: one finger of the fixed part
xmp5 vbnb vbpt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn5 vbnb vbnb vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pull-down cascode gate: a cascode replica standing on a tap of the supply, so the pull-downs sit
* near 0.17 V at every corner, which splits the room under the integrator nodes evenly between
* pull-down and cascode at 105 C
xmp6 vbnc vbpt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn6c vbnc vbnc kn vss sg13_lv_nmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrna vdd kn vss rppd w=0.5e-6 l=158.8e-6
xrnb kn vss vss rppd w=0.5e-6 l=20.1e-6

* common-gate bias: a common-gate replica at 0.4 of the current hangs from a divider between vcm and
* a copy of the unit pairs' sources, which nine ptat fingers lift by 1.25 uA over its 36 kohm. The
* fold nodes then sit 0.17 to 0.23 V above the integrator nodes and follow the pairs' threshold by a
* seventh of it. They do not follow the supply, because at 1.26 V fast pairs at 105 C would go into
* triode, where their gate-drain capacitance raises Q. The divider returns 3.8 to 5.3 uA into vcm.
* At fast pmos and 105 C the common gates and the pairs share about 30 mV beyond their vdsat. The
* replica's 10 uA sink pulls the common gates' gates down from the supply ramp within 100 ns; it
* copies iref, because the pull-down bias takes microseconds to charge its gates.

* copy of the pairs' sources, two ptat fingers into sixteen pair cells: the low current density
* keeps its source saturated at ss_hot
xmfr vfr vbpt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmfq vss vcm vfr vfr sg13_lv_pmos w=7.68u l=1u ng=16 as=1.6896p ad=1.4592p ps=16.88u pd=13.76u

* divider and replica
xrfa vfr vfd vss rppd w=0.5e-6 l=501e-6
xrfb vfd vcm vss rppd w=0.5e-6 l=82.9e-6
xmfs vfd vbpt vdd vdd sg13_lv_pmos w=18u l=2u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xmfv vbcg vbcg vfd vdd sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmc4 vbcg iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* untrimmed buffer bias, 5 uA into one finger of a buffer source
xmcbuf vbpb iref vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpbuf vbpb vbpb vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends locsine_bias
