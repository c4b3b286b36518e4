* AUREL output ripple at 3 mA, normal range, chopper running
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 {vdd}
* The load reaches 0.1 mA first and 3 mA 20 us later, slower than the load step, because a
* fast start from no load pulls VOUT below ground at ss_cold.
ILOAD vout 0 PWL(0 0 80u 0 85u 100u 100u 100u 120u 3m)

.control
set num_threads=1
set xtrtol=7
* The edge spikes last tens of ns, so the step is held to 50 ns.
set tmax = 50n
if $?halfstep
  set tmax = 25n
end
option reltol=1e-4
if $?tightreltol
  option reltol=1e-5
end
save v(vout)
tran 10n 200u 0 $tmax

* four whole chopping periods, 40 us after the load is on, five time constants at ss_cold
meas tran vmax max v(vout) from=160u to=200u
meas tran vmin min v(vout) from=160u to=200u
meas tran vavg avg v(vout) from=160u to=200u
let vout_pp = (vmax - vmin)*1e3
echo "vout_pp_mv = $&vout_pp"
echo "vout_v = $&vavg"
.endc
.end
