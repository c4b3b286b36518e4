* the divider held at its off level through the operating point
* With VIN up and EN low the search falls back to gmin stepping, and the res_xhigh_po body
* resistance, which falls as its voltage rises, let the divider run off to hundreds of volts
* in some samples. The taps are held at 0 V, within 10 mV of the off state, and are released
* when the transient starts. bench/started.inc includes it, and so does the model bench's
* start-up, each with its own line for FB, which is inside aurel_ldo and a port of
* aurel_ldo_open.
.ic v(vout)=0
.ic v(xldo.xfb.r1_1)=0 v(xldo.xfb.r1_2)=0 v(xldo.xfb.r1_3)=0 v(xldo.xfb.r1_4)=0 v(xldo.xfb.r1_5)=0
.ic v(xldo.xfb.r1_6)=0 v(xldo.xfb.r1_7)=0 v(xldo.xfb.r1_8)=0 v(xldo.xfb.r1_9)=0
.ic v(xldo.xfb.r2_1)=0 v(xldo.xfb.r2_2)=0 v(xldo.xfb.r2_3)=0 v(xldo.xfb.r2_4)=0 v(xldo.xfb.r2_5)=0
.ic v(xldo.xfb.r2_6)=0 v(xldo.xfb.r2_7)=0 v(xldo.xfb.r2_8)=0 v(xldo.xfb.r2_9)=0
