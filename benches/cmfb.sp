locsine common-mode loops: loop gain of each, broken at its cmfb output, at every code the trim can choose, with the pull-down current offset either way

.param code=8 held=4
.include reference.inc
.param ax=0 bx=0 ay=0 by=0

* at least three sigma of the current that each controlled share absorbs, over 30 mismatch samples
* (sigma 0.76 uA at ss_hot code 14, node x, the largest measured; 2.55 uA is 3.3 sigma); sink is the
* bench's own pull of it at every pull-down node
.param offset=2.55u side=0 sink={side*offset}

.include ../build/locsine_loops.inc

.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtrim0 trimd0 0 {b0*vdd}
vtrim1 trimd1 0 {b1*vdd}
vtrim2 trimd2 0 {b2*vdd}
vtrim3 trimd3 0 {b3*vdd}
rtrim0 trimd0 trim0 1k
rtrim1 trimd1 trim1 1k
rtrim2 trimd2 trim2 1k
rtrim3 trimd3 trim3 1k
biref vdda iref i=10u tc1=3.3317e-3
riref vdda iref 10meg
vvcm vcmd 0 {vcmv}
rvcm vcmd vcm 1k
vrefp refpd 0 {vcmv+vref/2}
vrefn refnd 0 {vcmv-vref/2}
rrefp refpd vrefp 200
rrefn refnd vrefn 200
xdut vdda 0 vddd trim0 trim1 trim2 trim3 iref vcm vrefp vrefn outp outn cmx vcmx cmy vcmy xp xn yp yn locsine_loops
cload outp outn 1p
cloadp outp 0 50f
cloadn outn 0 50f

* series voltage and shunt current injection at each break, one at a time
vbrkx vcmx cmx dc 0 ac {ax}
ibrkx 0 vcmx dc 0 ac {bx}
vbrky vcmy cmy dc 0 ac {ay}
ibrky 0 vcmy dc 0 ac {by}

* offset current at the four pull-down nodes, which must keep these names in the fold
isxp xdut.xfx.qp 0 dc {sink}
isxn xdut.xfx.qn 0 dc {sink}
isyp xdut.xfy.qp 0 dc {sink}
isyn xdut.xfy.qn 0 dc {sink}
rsxp xdut.xfx.qp 0 100meg
rsxn xdut.xfx.qn 0 100meg
rsyp xdut.xfy.qp 0 100meg
rsyn xdut.xfy.qn 0 100meg

.control
* each code's crossing is measured from vectors destroyed beforehand, so a loop gain that never
* reaches unity stops the run with an error instead of reporting the code before it
foreach side 0 1 -1
  alterparam side=$side
  foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alterparam code=$c
    reset
    op
    let cmxmv = 1000*((v(xp)+v(xn))/2-v(vcm))
    let cmymv = 1000*((v(yp)+v(yn))/2-v(vcm))
    echo "code $c, sink $side sigma: x $&cmxmv mV, y $&cmymv mV"
    echo "cm_x_mv = $&cmxmv"
    echo "cm_y_mv = $&cmymv"
    if abs(cmxmv) > 15
      echo "Error: x common mode $&cmxmv mV from vcm at code $c with sink $side sigma"
    end
    if abs(cmymv) > 15
      echo "Error: y common mode $&cmymv mV from vcm at code $c with sink $side sigma"
    end
    foreach node xfx.qp xfx.qn xfy.qp xfy.qn
      if (v(xdut.$node) < 0.05) | (v(xdut.$node) > 0.6)
        echo "Error: pull-down node $node is not where the fold puts it; the offset may hang on a net of its own"
      end
    end

    alterparam ax=1
    reset
    ac dec 20 100 2g
    set pvx = $curplot
    let tv = -v(cmx)/v(vcmx)
    alterparam ax=0
    alterparam bx=1
    reset
    ac dec 20 100 2g
    set pix = $curplot
    let ti = i(vbrkx)/(1-i(vbrkx))
    alterparam bx=0
    alterparam ay=1
    reset
    ac dec 20 100 2g
    set pvy = $curplot
    let tv = -v(cmy)/v(vcmy)
    alterparam ay=0
    alterparam by=1
    reset
    ac dec 20 100 2g
    let ti = i(vbrky)/(1-i(vbrky))
    let ty = ({$pvy}.tv*ti-1)/({$pvy}.tv+ti+2)
    let tx = ({$pvx}.tv*{$pix}.ti-1)/({$pvx}.tv+{$pix}.ti+2)
    alterparam by=0
    let magx = abs(tx)
    let phx = 180/pi*cph(tx)
    let magy = abs(ty)
    let phy = 180/pi*cph(ty)
    unlet fcx phcx fcy phcy pmx pmy
    meas ac fcx when magx=1 fall=1
    meas ac phcx find phx when magx=1 fall=1
    meas ac fcy when magy=1 fall=1
    meas ac phcy find phy when magy=1 fall=1
* cph can add a whole turn where the phase swings fast below the crossing (ss_hot, code 14); the
* crossing's phase is taken into -360 to 0 degrees, so a lag past -180 stays a negative margin
    while phcx > 0
      let phcx = phcx-360
    end
    while phcy > 0
      let phcy = phcy-360
    end
    let pmx = 180+phcx
    let pmy = 180+phcy
    echo "code $c, sink $side sigma: x $&pmx deg at $&fcx Hz, y $&pmy deg at $&fcy Hz"
    echo "pm_deg = $&pmx"
    echo "pm_deg = $&pmy"
    destroy all
  end
end
.endc

.end
