* AUREL output ripple at 3 mA, normal range, chopper running
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
* Settled with the chopper held in phase A. Chopping begins at 10 us. The load reaches 0.1 mA in 5 us
* and 3 mA at 25 us, slower than the load step, because a faster start from no load pulls VOUT below ground at ss_cold.
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 5u 100u 25u 3m)

.control
set num_threads=1
save v(vout)
* The edge spikes last tens of ns, so the step is held to 50 ns.
tran 10n 110u 0 50n
* four whole chopping periods, 45 us after the load is on
meas tran vmax max v(vout) from=70u to=110u
meas tran vmin min v(vout) from=70u to=110u
meas tran vavg avg v(vout) from=70u to=110u
let vout_pp = (vmax - vmin)*1e3
echo "vout_pp_mv = $&vout_pp"
echo "vout_v = $&vavg"
.endc
.end
