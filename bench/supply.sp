* AUREL READY against VOUT on a supply ramp, a brown-out and a late reference
.include spice/aurel_ldo.spice
.include bench/sources.inc
XLDO vin 0 vout vref clk en range ready aurel_ldo
VIN vin 0 PWL(0 0 1m {vdd})
VREFSRC vref_src 0 PWL(0 0.6 1 0.6)
.csparam vddc={vdd}
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
* VOUT and FB start held at their levels: at ss_cold the operating-point search of the
* brown-out case otherwise overflows a res_xhigh_po body in the divider. In the ramp case
* VOUT then falls through the load in a few microseconds while VIN is still near zero.
.ic v(vout)=1.2 v(xldo.fb)=0.6
* The logic counts through every case here, so the flops need the tight tolerances.
.option reltol=1e-4 trtol=1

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
save v(vout) v(ready) v(vin) v(xldo.bias_ok)
set vddv = $&vddc

* 1 ms supply ramp with EN tied high
tran 50n 1.4m 0 200n
meas tran vfinal avg v(vout) from=1.3m to=1.4m
let band = abs(v(vout) - vfinal) - 0.01*vfinal
let tsettle = 0
meas tran tsettle when band=0 cross=last
* Below about 1 V the logic's outputs are not defined at ss_cold (READY floats with VIN at
* 0.6 V), so READY counts from VIN = 1.0 V; READY already high there reads as a failure.
let rdy = v(ready)/(v(vin) + 1e-3) * (v(vin) gt 1.0)
meas tran t1v0 when v(vin)=1.0 rise=1
meas tran ready_1v0 find v(ready) at=$&t1v0
echo "ready_at_1v0_v = $&ready_1v0"
let tready = 0
meas tran tready when rdy=0.5 rise=1
let ramp_margin = (tready - tsettle)*1e6
let ramp_settle = tsettle*1e6
let ramp_ready = tready*1e6
echo "ramp_settle_us = $&ramp_settle"
echo "ramp_ready_us = $&ramp_ready"
echo "ramp_margin_us = $&ramp_margin"

* brown-out: VIN to 1.1 V for 50 us, 5 us edges
alter @vin[pwl] = [ 0 $vddv 50u $vddv 55u 1.1 105u 1.1 110u $vddv ]
tran 50n 500u 0 200n
meas tran vfinal avg v(vout) from=460u to=500u
let band = abs(v(vout) - vfinal) - 0.01*vfinal
let tsettle = 0
meas tran tsettle when band=0 cross=last
let rdy = v(ready)/(v(vin) + 1e-3)
meas tran rdy_dip min rdy from=55u to=110u
let tready = 0
meas tran tready when rdy=0.5 rise=1 td=55u
let fell = rdy_dip lt 0.5
let brown_margin = fell*(tready - tsettle)*1e6 - (1 - fell)*1000
let brown_ready = tready*1e6
echo "brownout_ready_min = $&rdy_dip"
echo "brownout_ready_us = $&brown_ready"
echo "brownout_margin_us = $&brown_margin"

* reference 200 us late: EN at 10 us, VREF at 210 us
alter @vin[pwl] = [ 0 $vddv 1 $vddv ]
alter @venu[pwl] = [ 0 0 10u 0 10.1u 1 ]
alter @vrefsrc[pwl] = [ 0 0 210u 0 211u 0.6 ]
tran 50n 560u 0 200n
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
.endc
.end
