* AUREL output at the lowest supply with 3 mA, normal range
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 5u 3m)

.control
set num_threads=1
save v(vout) v(xldo.g) v(xldo.x)
tran 50n 80u 0 200n
meas tran vout_v avg v(vout) from=40u to=80u
meas tran g_v avg v(xldo.g) from=40u to=80u
meas tran x_v avg v(xldo.x) from=40u to=80u
echo "vout_v = $&vout_v"
echo "pass_gate_v = $&g_v"
echo "amp_out_v = $&x_v"
.endc
.end
