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
set tmax = 200n
if $?halfstep
  set tmax = 100n
end
save v(vout) v(xldo.boost) v(vin)
tran 50n 250u 0 $tmax

* A stopped run would leave the measures on their old values.
let t_end = time[length(time)-1]
if t_end < 249.9u
  echo "run stopped at $&t_end s, no error figure"
  quit
end

* four whole chopping periods, 60 us after boost falls at ss_cold
* Boost falls near 150 us at ss_cold and moves VOUT by up to 5 mV for 40 us at 1.45 V, so the
* window waits for it and the run gives no figure if boost is still high.
meas tran boost_v find v(xldo.boost) at=160u
let boost_ratio = boost_v/v(vin)[0]
if boost_ratio > 0.5
  echo "boost still high at 160 us, no error figure"
  quit
end
meas tran vout_avg avg v(vout) from=210u to=250u
meas tran first_half avg v(vout) from=210u to=230u
let error = (vout_avg - 1.2)*1e3
let drift = (vout_avg - first_half)*2e3
echo "error_mv = $&error"
echo "settle_drift_mv = $&drift"
.endc
.end
