* AUREL output error, normal range, 100 uA, chopper running
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 80u 0 85u 100u)

.control
set num_threads=1
set xtrtol=7
option klu
set tmax = 200n
if $?halfstep
  set tmax = 100n
end
save v(vout) v(xldo.boost) v(vin)
tran 50n 220u 0 $tmax

* A stopped run would leave the measures on their old values.
let t_end = time[length(time)-1]
if t_end < 219.9u
  echo "run stopped at $&t_end s, no error figure"
  quit
end

* two whole chopping periods, five loop time constants after the latest boost allowed
* Boost falls at 145 us at ss_cold and 1.45 V and moves VOUT by up to 5 mV, so the run gives
* no figure if boost is still high at 160 us.
meas tran boost_v find v(xldo.boost) at=160u
let boost_ratio = boost_v/v(vin)[0]
if boost_ratio > 0.5
  echo "boost still high at 160 us, no error figure"
  quit
end
let boost_level = v(xldo.boost)/v(vin)
meas tran boost_fall when boost_level=0.5 fall=1
let boost_fall_us = boost_fall*1e6
echo "boost_fall_us = $&boost_fall_us"
meas tran vout_avg avg v(vout) from=200u to=220u
meas tran first_half avg v(vout) from=200u to=210u
let error = (vout_avg - 1.2)*1e3
let drift = (vout_avg - first_half)*2e3
echo "error_mv = $&error"
echo "settle_drift_mv = $&drift"
.endc
.end
