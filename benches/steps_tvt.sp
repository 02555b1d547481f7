locsine step levels of the drawn time-variant transconductor, node x loaded as in the whole circuit

.param code=8
.include reference.inc
.param level=0 positive=1
.param on0={level>0} on1={level>1} on2={level>2} on3={level>3}

* the rest of node x, and the bias, from their schematics
.include ../netlist/bias.spice
.include ../netlist/gm.spice
.include ../netlist/fold.spice
.include ../netlist/cmfb.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* held sequencer state, through 100 ohm as from the logic
vpos0 posd0 0 {vddd*on0*positive}
vpos1 posd1 0 {vddd*on1*positive}
vpos2 posd2 0 {vddd*on2*positive}
vpos3 posd3 0 {vddd*on3*positive}
vneg0 negd0 0 {vddd*on0*(1-positive)}
vneg1 negd1 0 {vddd*on1*(1-positive)}
vneg2 negd2 0 {vddd*on2*(1-positive)}
vneg3 negd3 0 {vddd*on3*(1-positive)}
vzero0 zerod0 0 {vddd*(1-on0)}
vzero1 zerod1 0 {vddd*(1-on1)}
vzero2 zerod2 0 {vddd*(1-on2)}
vzero3 zerod3 0 {vddd*(1-on3)}
rpos0 posd0 pos0 100
rpos1 posd1 pos1 100
rpos2 posd2 pos2 100
rpos3 posd3 pos3 100
rneg0 negd0 neg0 100
rneg1 negd1 neg1 100
rneg2 negd2 neg2 100
rneg3 negd3 neg3 100
rzero0 zerod0 zero0 100
rzero1 zerod1 zero1 100
rzero2 zerod2 zero2 100
rzero3 zerod3 zero3 100

* trim at code 8, reference current, common mode and reference pair
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
biref vdda iref i=10u tc1=3.3317e-3
riref vdda iref 10meg
vvcm vcmd 0 {vcmv}
rvcm vcmd vcm 1k
vrefp refpd 0 {vcmv+vref/2}
vrefn refnd 0 {vcmv-vref/2}
rrefp refpd vrefp 200
rrefn refnd vrefn 200

* the drawn cell into node x, with the rest of node x as in netlist/locsine.spice
xbias iref trim0 trim1 trim2 trim3 vcm vbp vbr vbps vbcg vbnc vbnb vbpt vbpb vdda 0 locsine_bias
xtvt vrefp vrefn vcm pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 zero0 zero1 zero2 zero3 fxp fxn vbp vdda 0
+ locsine_tvt

* the other units on node x, inputs at vcm, carry their share of the fold node's current
xgb0 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgb1 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd0 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd1 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd2 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd3 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd4 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd5 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd6 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd7 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd8 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm
xgd9 vcmd vcmd fxp fxn vbp vdda 0 locsine_gm

* return, fold stage and common-mode loop of node x
xmrxp fxp vbr rxp 0 sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmrxn fxn vbr rxn 0 sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xrrxp rxp 0 0 rppd w=1e-6 l=5.58e-6
xrrxn rxn 0 0 rppd w=1e-6 l=5.58e-6
xfold fxp fxn xp xn vcmd vcmd vcmx vbps vbcg vbnc vbnb vdda 0 locsine_fold
xcmfb xp xn vcm vcmx vbpt vbnb vdda 0 locsine_cmfb

* integrator nodes held at vcm; the sources measure the step current
vxp xp vcmd 0
vxn xn vcmd 0

.control
let step = vector(9)
let k = 0
foreach state 0 1 2 3 4 -1 -2 -3 -4
  if $state < 0
    alterparam positive=0
    alterparam level=$state*-1
  else
    alterparam positive=1
    alterparam level=$state
  end
  reset
  op
  let step[k] = i(vxp)-i(vxn)
  let k = k + 1
end
let ideal = vector(5)
let ideal[1] = sin(pi/8)
let ideal[2] = sin(2*pi/8)
let ideal[3] = sin(3*pi/8)
let worst = 0
let j = 1
while j < 4
  let up = (step[j]-step[0])/(step[4]-step[0])
  let down = (step[j+4]-step[0])/(step[8]-step[0])
  let worst = max(worst, abs(up/ideal[j]-1))
  let worst = max(worst, abs(down/ideal[j]-1))
  let j = j + 1
end
let full_scale_ua = abs(step[4]-step[0])*1e6
print full_scale_ua
let step_error_pct = worst*100
print step_error_pct
.endc

.end
