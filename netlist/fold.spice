* fold stage of one integrator node pair, with its phase lead
* the pair currents meet at fp/fn, about 0.23 V above the integrator nodes op/on

.subckt locsine_fold fp fn op on lp ln vcmfb vbps vbcg vbnc vbnb vdd vss

* ptat sources feeding the common gates, 25 uA at 27 C: the common gates must stay on through the
* 17 uA peak of the integrating current at the slow corners
xmsp fp vbps ssp vdd sg13_lv_pmos w=100u l=1u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u
xmsn fn vbps ssn vdd sg13_lv_pmos w=100u l=1u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u
xrsp vdd ssp vss rppd w=1e-6 l=30e-6
xrsn vdd ssn vss rppd w=1e-6 l=30e-6

* common gates in weak inversion, short for a small fold-node capacitance
xmgp op vbcg fp vdd sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmgn on vbcg fn vdd sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* pull-down cascodes
xmcp op vbnc qp vss sg13_lv_nmos w=100u l=1.5u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u
xmcn on vbnc qn vss sg13_lv_nmos w=100u l=1.5u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u

* pull-down: four fifths fixed and wide for headroom, a fifth under common-mode control and short
* for a fast loop
xmbp qp vbnb vss vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmbn qn vbnb vss vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmfp qp vcmfb vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfn qn vcmfb vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* phase lead from lp, the input whose current adds to op: a gate capacitance in strong inversion
* injects into the cascode source, so the lead scales as a gate capacitance over the trimmed
* transconductance, as the units' own lag does. The cmim in series lets a long pmos in triode hold
* the gate at the supply.
xclp lp mp cap_cmim w=22u l=22u
xcln ln mn cap_cmim w=22u l=22u
xmlp qp mp qp vss sg13_lv_nmos w=15.8u l=1u ng=3 as=3.792p ad=3.792p ps=22.51u pd=22.51u
xmln qn mn qn vss sg13_lv_nmos w=15.8u l=1u ng=3 as=3.792p ad=3.792p ps=22.51u pd=22.51u
xmmp mp vss vdd vdd sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmn mn vss vdd vdd sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends locsine_fold
