* AUREL READY against VOUT on a supply ramp, a brown-out and a late reference
.include bench/regulator.inc
.param ctrl_ready=0

* The logic's bridges read its input buffers against vdd/2 and drive its output buffers'
* inputs to 0 or vdd, whatever VIN is. Below vdd/2 the gates see bias_ok low and hold the
* reset state, and bias_ok rises only near 1.3 V, so every count starts above the bridge
* thresholds. In the brown-out bias_ok falls as VIN reaches 1.1 V, and READY is driven
* to 0 V and boost to VIN through the 1.1 V dip. Early in the ramp the output buffer does
* not yet hold READY (it floats up to 0.3 V at ss_cold with VIN at 0.57 V), and real flops
* would hold no defined state there, which the gates cannot show. READY is therefore read
* from VIN = 1.0 V.
VIN vin 0 PWL(0 0 1m {vdd})
VREFSRC vref_src 0 PWL(0 0.6 1 0.6)
.csparam vddc={vdd}
.include bench/settled_op.inc
* VOUT and FB start held at their levels, to keep the operating-point search off the
* divider's false solutions (a search with EN high overflowed a res_xhigh_po body at
* ss_cold). VOUT then falls through the load within microseconds while VIN or EN is low.
.ic v(vout)=1.2 v(xldo.fb)=0.6

* clock and EN follow VIN, since their levels are VIN-referred
VCLKU clk_unit 0 PULSE(0 1 5u 10n 10n 4.99u 10u)
BCLK clk_src 0 V=v(vin)*v(clk_unit)
VENU en_unit 0 PWL(0 1 1 1)
BEN en_src 0 V=v(vin)*v(en_unit)
VRANGE range_src 0 0
* 50 uA at 1.2 V; a current sink would drive VOUT below ground while VIN is low
RLOAD vout 0 24k

.control
set num_threads=1
set xtrtol=7
if $?tightreltol
  option reltol=1e-4
end
set tmax = 200n
if $?halfstep
  set tmax = 100n
end
save v(vout) v(ready) v(vin) v(xldo.bias_ok)
set vddv = $&vddc

* 1 ms supply ramp with EN tied high
tran 50n 1.4m 0 $tmax
meas tran vfinal avg v(vout) from=1.3m to=1.4m
let band = abs(v(vout) - vfinal) - 0.01*vfinal
let tsettle = 0
meas tran tsettle when band=0 cross=last
meas tran t1v0 when v(vin)=1.0 rise=1
let low_ready = v(ready)*(v(vin) lt 1.0)
meas tran ready_low_max max low_ready to=$&t1v0
meas tran ready_1v0 find v(ready) at=$&t1v0
echo "ramp_ready_below_1v0_v = $&ready_low_max"
echo "ready_at_1v0_v = $&ready_1v0"
* READY already high at VIN = 1.0 V reads as a failure
let rdy = v(ready)/(v(vin) + 1e-3) * (v(vin) gt 1.0)
let tready = 0
meas tran tready when rdy=0.5 rise=1
let ramp_margin = (tready - tsettle)*1e6
let ramp_settle = tsettle*1e6
let ramp_ready = tready*1e6
echo "ramp_settle_us = $&ramp_settle"
echo "ramp_ready_us = $&ramp_ready"
echo "ramp_margin_us = $&ramp_margin"

* reference 200 us late: EN at 10 us, VREF at 210 us
alter @vin[pwl] = [ 0 $vddv 1 $vddv ]
alter @venu[pwl] = [ 0 0 10u 0 10.1u 1 ]
alter @vrefsrc[pwl] = [ 0 0 210u 0 211u 0.6 ]
tran 50n 560u 0 $tmax
meas tran vfinal avg v(vout) from=520u to=560u
let band = abs(v(vout) - vfinal) - 0.01*vfinal
let tsettle = 0
meas tran tsettle when band=0 cross=last
let rdy = v(ready)/(v(vin) + 1e-3)
let tready = 0
meas tran tready when rdy=0.5 rise=1
let late_margin = (tready - tsettle)*1e6
let late_ready = tready*1e6
echo "vref_late_ready_us = $&late_ready"
echo "vref_late_margin_us = $&late_margin"

* brown-out after READY: EN at 1 us, VIN to 1.1 V for 50 us from 400 us, 5 us edges
* The case counts up to READY from EN low, because the operating point with EN high and
* the gates in their state after READY failed at tt.
alter @vin[pwl] = [ 0 $vddv 400u $vddv 405u 1.1 455u 1.1 460u $vddv ]
alter @venu[pwl] = [ 0 0 1u 0 1.1u 1 ]
alter @vrefsrc[pwl] = [ 0 0.6 1 0.6 ]
tran 50n 850u 0 $tmax
meas tran vfinal avg v(vout) from=810u to=850u
let band = abs(v(vout) - vfinal) - 0.01*vfinal
let tsettle = 0
meas tran tsettle when band=0 cross=last
let rdy = v(ready)/(v(vin) + 1e-3)
meas tran rdy_before min rdy from=360u to=400u
meas tran rdy_dip min rdy from=405u to=460u
meas tran ready_dip_max max v(ready) from=410u to=455u
let tready = 0
meas tran tready when rdy=0.5 rise=1 td=405u
* READY must be high before the dip and fall in it
let fell = (rdy_before gt 0.5)*(rdy_dip lt 0.5)
let brown_margin = fell*(tready - tsettle)*1e6 - (1 - fell)*1000
let brown_ready = tready*1e6
echo "brownout_ready_before = $&rdy_before"
echo "brownout_ready_min = $&rdy_dip"
echo "brownout_ready_dip_max_v = $&ready_dip_max"
echo "brownout_ready_us = $&brown_ready"
echo "brownout_margin_us = $&brown_margin"
.endc
.end
