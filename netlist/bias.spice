* bias: 4-bit tuning mirror for every transconductor and return, ptat currents for the fold stages,
* common-mode loops and buffer
* iu = iin * (14 + code) / (29 - code)

.subckt locsine_bias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdd vss

* reference input and its copies
xmref iref iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmcopy pa iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa pa pa vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpin din pa vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* fixed halves of the mirror, 14 units of 1u/4u each: N0 = 21.5 keeps each code's f0 step under 4%
* and lets codes 2 to 13 span the corners
xmin din din vss vss sg13_lv_nmos w=14u l=4u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u
xmout vbp din vss vss sg13_lv_nmos w=14u l=4u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u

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

* iu into the master tail diode, 30 cells; a unit's tail of 8 cells carries 4/15 of iu
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=58.2u l=1u ng=30 as=11.64p ad=11.06p ps=74.08u pd=69.6u

* return bias: 16 cells of tail current into one finger of a return with eight times its resistor
xmp1 vbr vbp vdd vdd sg13_lv_pmos w=31.04u l=1u ng=16 as=6.48p ad=5.898p ps=41.6u pd=37.12u
xmn1 vbr vbr rr vss sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrr rr vss vss rppd w=1e-6 l=104e-6

* ptat diode, 10 uA in fingers of 1.25 uA, for the pull-down, cascode and common-mode bias
xmc2 vbpt iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpt vbpt vbpt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* fold source bias: two fingers of a source with five times its resistor
xmc3 vbps iref vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmps vbps vbps sps vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrps vdd sps vss rppd w=1e-6 l=150e-6

* pull-down bias: one finger of the fixed part
xmp5 vbnb vbpt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn5 vbnb vbnb vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pull-down cascode gate: a cascode replica on a triode device and a diode in parallel, which
* hold the pull-down near 0.17 V from cold, where the triode device sets it, to hot, where the diode does
xmp6 vbnc vbpt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn6c vbnc vbnc kn vss sg13_lv_nmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn6 kn vbnc vss vss sg13_lv_nmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmn6d kn kn vss vss sg13_lv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* common-gate bias: a pmos follower from vcm into a divider puts the fold nodes above the integrator
* nodes by a pmos source-gate voltage, which grows with the pairs' own from fast to slow
xmfs vf vbpt vdd vdd sg13_lv_pmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmfv vss vcm vf vf sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrfa vf vbcg vss rppd w=0.5e-6 l=269e-6
xrfb vbcg vss vss rppd w=0.5e-6 l=38e-6

* untrimmed buffer bias, 5 uA into one finger of a buffer source
xmcbuf vbpb iref vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpbuf vbpb vbpb vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends locsine_bias
