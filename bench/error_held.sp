* AUREL output error, normal range, 100 uA, chopper held in phase A
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
* The clock runs until boost has fallen, as in the chopped bench, and then stays low (phase A).
VCLKRUN clk_run 0 PULSE(0 1 5u 10n 10n 4.99u 10u)
VCLKHOLD clk_hold 0 PWL(0 1 160u 1 160.01u 0)
BCLK clk_src 0 V={vdd}*v(clk_run)*v(clk_hold)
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
tran 50n 210u 0 $tmax

* A stopped run would leave the measures on their old values.
let t_end = time[length(time)-1]
if t_end < 209.9u
  echo "run stopped at $&t_end s, no error figure"
  quit
end

* five loop time constants after the clock stops
meas tran boost_v find v(xldo.boost) at=160u
let boost_ratio = boost_v/v(vin)[0]
if boost_ratio > 0.5
  echo "boost still high at 160 us, no error figure"
  quit
end
meas tran vout_avg avg v(vout) from=200u to=210u
meas tran first_half avg v(vout) from=200u to=205u
let error = (vout_avg - 1.2)*1e3
let drift = (vout_avg - first_half)*2e3
echo "error_mv = $&error"
echo "settle_drift_mv = $&drift"
.endc
.end
