* starting values for the operating point at full supply, near the tt solution: integrator nodes at
* vcm, fold nodes at 0.64 V, pull-down cascode sources at 0.17 V, common-mode controls and outputs
.nodeset v(xdut.xp)=0.4 v(xdut.xn)=0.4 v(xdut.yp)=0.4 v(xdut.yn)=0.4 v(xdut.fxp)=0.64 v(xdut.fxn)=0.64
+ v(xdut.fyp)=0.64 v(xdut.fyn)=0.64 v(xdut.xfx.qp)=0.17 v(xdut.xfx.qn)=0.17 v(xdut.xfy.qp)=0.17
+ v(xdut.xfy.qn)=0.17 v(xdut.vcmx)=0.25 v(xdut.vcmy)=0.25 v(outp)=0.88 v(outn)=0.88
