locsine reset entry: kit-cell sequencer, reset asserted in each step of the sequence

* reset_post.py prints excursion_mv, the largest |v| of a pos or neg control that is off before and
* after the entry, over half a cycle from the reset edge. The row reset_entry holds it under 500 mV,
* the LV NMOS threshold at L = 0.13 um. An off switch's channel sits at vrefn (0.37 V) or above, so
* its gate-source voltage then stays under 0.13 V.

* reset is released a quarter cycle after the first rising edge and asserted again a quarter cycle
* after rising edge `entry`, as the logic bench does; entry 16 is step 0 after a whole sequence
.param tclk=3.125n tedge=50p entry=1
.param trelease={tclk*0.75} tentry={tclk*(entry+0.75)}
.csparam tclk={tclk}

.include ../build/locsine_seq.spice
.include reference.inc

vddd vddd 0 {vddd}

* clock and reset, 100 ohm and 50 ps edges
vclk clkd 0 pulse(0 {vddd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clkd clk 100
vrst rstd 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vddd} {tentry} {vddd} {tentry+tedge} 0)
rrst rstd rst_n 100

xseq vddd 0 clk rst_n pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 locsine_seq

* common mode through 1 kohm, reference pair through 200 ohm
vvcm vcmd 0 {vcmv}
rvcm vcmd vcm 1k
vrefp refpd 0 {vcmv+vref/2}
vrefn refnd 0 {vcmv-vref/2}
rrefp refpd vrefp 200
rrefn refnd vrefn 200

* the input switches of netlist/tvt.spice, two gates on each control
xsip0p ip0 pos0 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip0n ip0 neg0 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip0z ip0 zero0 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin0p in0 pos0 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin0n in0 neg0 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin0z in0 zero0 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip1p ip1 pos1 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip1n ip1 neg1 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip1z ip1 zero1 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin1p in1 pos1 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin1n in1 neg1 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin1z in1 zero1 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip2p ip2 pos2 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip2n ip2 neg2 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip2z ip2 zero2 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin2p in2 pos2 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin2n in2 neg2 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin2z in2 zero2 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip3p ip3 pos3 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip3n ip3 neg3 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsip3z ip3 zero3 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin3p in3 pos3 vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin3n in3 neg3 vrefp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin3z in3 zero3 vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option reltol=1e-4
.save v(rst_n) v(pos0) v(pos1) v(pos2) v(pos3) v(neg0) v(neg1) v(neg2) v(neg3)
+ v(zero0) v(zero1) v(zero2) v(zero3)

.control
set wr_singlescale
set wr_vecnames
foreach entry 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam entry=$entry
  reset
  * steps of 5 ps keep a gate's glitch within 3% of 2.5 ps at tt, where 20 ps gave 8% less;
  * 1 ps stops with 'timestep too small'
  let stop = ($entry + 1.5) * tclk
  tran 1p $&stop 0 5p
  wrdata reset_entry_$entry v(rst_n) v(pos0) v(pos1) v(pos2) v(pos3) v(neg0) v(neg1) v(neg2) v(neg3)
  + v(zero0) v(zero1) v(zero2) v(zero3)
  destroy all
end
.endc

.end
