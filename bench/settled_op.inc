* operating-point help for iq, which starts settled with the transistor logic after READY

* The beta multiplier also balances with no current at all, and the operating-point
* search can land there. Hints on its core steer the search to the running state.
.nodeset v(xldo.xbias.vn)=0.5 v(xldo.xbias.nr)=0.069 v(xldo.xbias.vp)={vdd-1.0}

* divider taps near their regulated levels, so the operating-point search keeps the
* res_xhigh_po body expressions in range
.nodeset v(xldo.xfb.r1_1)=1.14 v(xldo.xfb.r1_2)=1.08 v(xldo.xfb.r1_3)=1.02 v(xldo.xfb.r1_4)=0.96 v(xldo.xfb.r1_5)=0.90
.nodeset v(xldo.xfb.r1_6)=0.84 v(xldo.xfb.r1_7)=0.78 v(xldo.xfb.r1_8)=0.72 v(xldo.xfb.r1_9)=0.66 v(xldo.fb)=0.60
.nodeset v(xldo.xfb.r2_1)=0.54 v(xldo.xfb.r2_2)=0.48 v(xldo.xfb.r2_3)=0.42 v(xldo.xfb.r2_4)=0.36 v(xldo.xfb.r2_5)=0.30
.nodeset v(xldo.xfb.r2_6)=0.24 v(xldo.xfb.r2_7)=0.18 v(xldo.xfb.r2_8)=0.12 v(xldo.xfb.r2_9)=0.06 v(vout)=1.2
