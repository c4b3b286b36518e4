* operating-point help for iq, which starts settled with the transistor logic after READY

* The beta multiplier also balances with no current at all, and the operating-point
* search can land there. Hints on its core steer the search to the running state.
.nodeset v(xldo.xbias.vn)=0.5 v(xldo.xbias.nr)=0.069 v(xldo.xbias.vp)={vdd-1.0}
