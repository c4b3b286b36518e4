* AUREL ripple at the chopping frequency, eco range, 50 uA
.include bench/regulator.inc
.include bench/started.inc
.include bench/divider_off.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 0
ILOAD vout 0 PWL(0 0 80u 0 85u 50u)

.control
set num_threads=1
set xtrtol=7
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
* At the default reltol a clock edge now and then puts a false jump of 4 mV on VOUT
* (ss_cold, sample 1: 10.4 mV of ripple, 8.2 mV at 1e-4 and at 1e-4 with half the step).
option reltol=1e-4
if $?tightreltol
  option reltol=1e-5
end
save v(vout) v(xldo.boost) v(vin)
tran 50n 330u 0 $tmax

* A stopped run would leave the measures on their old values.
let t_end = time[length(time)-1]
if t_end < 329.9u
  echo "run stopped at $&t_end s, no ripple figure"
  quit
end

* three whole chopping periods, five eco time constants at ss_cold after boost ends
meas tran boost_v find v(xldo.boost) at=300u
meas tran vmax max v(vout) from=300u to=330u
meas tran vmin min v(vout) from=300u to=330u
meas tran vavg avg v(vout) from=300u to=330u
let ripple = (vmax - vmin)*1e3
let boost_ratio = boost_v/v(vin)[0]
echo "boost_v = $&boost_v"
if boost_ratio < 0.5
  echo "ripple_mv = $&ripple"
else
  echo "boost still high at the read window, no ripple figure"
end
echo "vout_v = $&vavg"
.endc
.end
