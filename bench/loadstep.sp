* AUREL undershoot for a 0.1 to 3 mA load step with 10 us edges, normal range
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 100u 60u 100u 70u 3m)

.control
set num_threads=1
save v(vout)
tran 50n 160u 0 100n
meas tran vbefore avg v(vout) from=30u to=60u
meas tran vlow min v(vout) from=60u to=160u
meas tran vafter avg v(vout) from=130u to=160u
let undershoot = (vbefore - vlow)*1e3
let shift = (vafter - vbefore)*1e3
echo "undershoot_mv = $&undershoot"
echo "load_shift_mv = $&shift"
.endc
.end
