* AUREL ripple at the chopping frequency, eco range, 50 uA
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 0
ILOAD vout 0 PWL(0 0 5u 50u)

.control
set num_threads=1
save v(vout)
tran 50n 130u 0 100n
* last three whole chopping periods
meas tran vmax max v(vout) from=100u to=130u
meas tran vmin min v(vout) from=100u to=130u
meas tran vavg avg v(vout) from=100u to=130u
let ripple = (vmax - vmin)*1e3
echo "ripple_mv = $&ripple"
echo "vout_v = $&vavg"
.endc
.end
