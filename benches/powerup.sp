locsine power-up: supply ramp at code 8, tone, sinad, settling and power

.param code=8 vstart=0 tramp=100n trst=110n clockon=1 resetdc=0
.param tone=20e6 settle=650n periods=4
.param tstop={tramp+settle+periods/tone}

.include ../netlist/locsine.spice
.include reference.inc
.include stimulus.inc

* the analysed periods start 650 ns, more than 8 time constants of the biquad (2Q/w0), after the ramp
.csparam tbegin={tramp+settle}
.csparam tend={tstop}

.option method=gear reltol=5e-4
.save v(outp) v(outn) v(vdda) v(vddd) i(vdda) i(vddd)
* steps of at most 100 ps, a thirty-second of the clock period, so that ngspice does not stop at a clock edge
.tran {1/tone/64} {tstop} 0 100p

.control
run
let points = length(time)
print points

* power of both supplies over the analysed periods
meas tran idda avg i(vdda) from=$&tbegin to=$&tend
meas tran iddd avg i(vddd) from=$&tbegin to=$&tend
let power_mw = -(idda*v(vdda)[length(time)-1]+iddd*v(vddd)[length(time)-1])*1e3
print power_mw
linearize v(outp) v(outn)
wrdata powerup.txt v(outp)-v(outn)
.endc

.end
