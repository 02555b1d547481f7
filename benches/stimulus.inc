* bench around xdut: sources through their own impedances, 1 pF across the outputs
* the including deck includes reference.inc (vcmv, vref) and sets code, vstart, tramp, trst,
* clockon (0 stops the clock) and resetdc (1 starts out of reset)

.param tclk=3.125n tedge=50p
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* supplies, ramped from vstart
vdda vdda 0 pwl(0 {vstart} {tramp} {vdd})
vddd vddd 0 pwl(0 {vstart*vddd/vdd} {tramp} {vddd})

* clock and reset, 100 ohm and 50 ps edges
vclk clkd 0 pulse(0 {vddd*clockon} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clkd clk 100
vrst rstd 0 pwl(0 {vddd*resetdc} {trst} {vddd*resetdc} {trst+tedge} {vddd})
rrst rstd rst_n 100

* static trim pins through 1 kohm
vtrim0 trimd0 0 {b0*vdd}
vtrim1 trimd1 0 {b1*vdd}
vtrim2 trimd2 0 {b2*vdd}
vtrim3 trimd3 0 {b3*vdd}
rtrim0 trimd0 trim0 1k
rtrim1 trimd1 trim1 1k
rtrim2 trimd2 trim2 1k
rtrim3 trimd3 trim3 1k

* ptat reference current into the macro, 10 uA at 27 C, 10 Mohm beside it
biref vdda iref i={10u}*min(max(v(vdda),0)/{vdd},1) tc1=3.3317e-3
riref vdda iref 10meg

* common mode through 1 kohm, reference pair through 200 ohm
vvcm vcmd 0 pwl(0 {vstart*vcmv/vdd} {tramp} {vcmv})
rvcm vcmd vcm 1k
vrefp refpd 0 ac 1 pwl(0 {vstart*(vcmv+vref/2)/vdd} {tramp} {vcmv+vref/2})
vrefn refnd 0 pwl(0 {vstart*(vcmv-vref/2)/vdd} {tramp} {vcmv-vref/2})
rrefp refpd vrefp 200
rrefn refnd vrefn 200

xdut vdda 0 vddd clk rst_n trim0 trim1 trim2 trim3 iref vcm vrefp vrefn outp outn locsine

* adc input
cload outp outn 1p
cloadp outp 0 50f
cloadn outn 0 50f
