* fold stage of one integrator node pair, with its phase lead
* the pair currents meet at fp/fn, 0.17 to 0.23 V above the integrator nodes op/on, room for the
* common gates' vdsat and the signal

.subckt locsine_fold fp fn op on lp ln vcmfb vbps vbcg vbnc vbnb vdd vss

* ptat sources feeding the common gates, 25 uA at 27 C: the common gates must stay on through the
* 17 uA peak of the integrating current at the slow corners. The resistor drops 0.24 V at 105 C
* with slow passives, which leaves the source 50 mV of margin at 1.14 V.
xmsp fp vbps ssp vdd sg13_lv_pmos w=100u l=1u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u
xmsn fn vbps ssn vdd sg13_lv_pmos w=100u l=1u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u
xrsp vdd ssp vss rppd w=1e-6 l=27e-6
xrsn vdd ssn vss rppd w=1e-6 l=27e-6

* common gates, short and wide in weak inversion for the least vdsat and fold-node capacitance
xmgp op vbcg fp vdd sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmgn on vbcg fn vdd sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* pull-down cascodes
xmcp op vbnc qp vss sg13_lv_nmos w=100u l=1.5u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u
xmcn on vbnc qn vss sg13_lv_nmos w=100u l=1.5u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u

* pull-down: the fixed part wide for headroom, the controlled part short for a fast loop. The fixed
* part is 14 fingers, so the controlled part idles at 5 uA or more at every corner and code, which
* covers three sigma of the currents it must absorb either way
xmbp qp vbnb vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u
xmbn qn vbnb vss vss sg13_lv_nmos w=140u l=2u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u
xmfp qp vcmfb vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfn qn vcmfb vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* phase lead from lp, the input whose current adds to op: a gate capacitance in strong inversion
* injects into the cascode source, so the lead scales as a gate capacitance over the trimmed
* transconductance, as the units' own lag does. The cmim in series lets the gate sit near the
* supply; a diode from the supply charges it within the supply ramp, where the long triode device
* before it took microseconds, and leaves it floating in operation.
xclp lp mp cap_cmim w=23.7u l=23.7u
xcln ln mn cap_cmim w=23.7u l=23.7u
xmlp qp mp qp vss sg13_lv_nmos w=18.4u l=1u ng=3 as=4.42p ad=4.42p ps=26.0u pd=26.0u
xmln qn mn qn vss sg13_lv_nmos w=18.4u l=1u ng=3 as=4.42p ad=4.42p ps=26.0u pd=26.0u
xmmp mp mp vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmn mn mn vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends locsine_fold
