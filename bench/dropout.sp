* AUREL output at the lowest supply with 3 mA, normal range
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 80u 0 85u 3m)

.control
set num_threads=1
set xtrtol=7
set tmax = 200n
if $?halfstep
  set tmax = 100n
end
save v(vout) v(xldo.g) v(xldo.x)
tran 50n 300u 0 $tmax

* At ss_cold and 1.45 V the amplifier works near the top of its swing, and VOUT still rose
* 10 mV between 130 and 170 us, so the window starts 175 us after the 3 mA step.
meas tran vout_v avg v(vout) from=260u to=300u
meas tran first_half avg v(vout) from=260u to=280u
meas tran vout_early avg v(vout) from=130u to=170u
meas tran g_v avg v(xldo.g) from=260u to=300u
meas tran x_v avg v(xldo.x) from=260u to=300u
let drift = (vout_v - first_half)*2e3
echo "vout_v = $&vout_v"
echo "pass_gate_v = $&g_v"
echo "amp_out_v = $&x_v"
echo "settle_drift_mv = $&drift"
echo "vout_early_v = $&vout_early"
.endc
.end
