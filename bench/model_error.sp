* AUREL model bench, output error chopped and held in each phase, normal range, 100 uA
* scripts run this deck through model/model_bench.py, which reads the three figures.
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 80u 0 85u 100u)

* clock, chopping or stopped in one phase
* hold_at is past the run while chopping. Phase A stops on the falling edge at 160 us as in
* error_held, and phase B in the middle of the high half before it.
.param hold_at=1 hold_high=0
VCLKRUN clk_run 0 PULSE(0 1 5u 10n 10n 4.99u 10u)
VCLKHOLD clk_hold 0 PWL(0 1 {hold_at} 1 {hold_at+10n} 0)
BCLK clk_src 0 V={vdd}*(v(clk_run)*v(clk_hold) + hold_high*(1 - v(clk_hold)))

.control
set num_threads=1
set xtrtol=7
option klu

* chopped, read as in error
save v(vout) v(xldo.boost) v(vin)
tran 50n 220u 0 200n
let t_end = time[length(time)-1]
if t_end < 219.9u
  echo "chopped run stopped at $&t_end s"
  quit 1
end
meas tran boost_chopped find v(xldo.boost) at=160u
meas tran vout_chopped avg v(vout) from=200u to=220u
meas tran half_chopped avg v(vout) from=200u to=210u
let boost_ratio = boost_chopped/v(vin)[0]
let error = (vout_chopped - 1.2)*1e3
let drift = (vout_chopped - half_chopped)*2e3
echo "boost_ratio_chopped = $&boost_ratio"
echo "error_chopped_mv = $&error"
echo "drift_chopped_mv = $&drift"

* held in phase A, read as in error_held
alterparam hold_at=160u
reset
save v(vout) v(xldo.boost) v(vin)
tran 50n 210u 0 200n
let t_end = time[length(time)-1]
if t_end < 209.9u
  echo "phase A run stopped at $&t_end s"
  quit 1
end
meas tran boost_held_a find v(xldo.boost) at=160u
meas tran vout_held_a avg v(vout) from=200u to=210u
meas tran half_held_a avg v(vout) from=200u to=205u
let boost_ratio = boost_held_a/v(vin)[0]
let error = (vout_held_a - 1.2)*1e3
let drift = (vout_held_a - half_held_a)*2e3
echo "boost_ratio_held_a = $&boost_ratio"
echo "error_held_a_mv = $&error"
echo "drift_held_a_mv = $&drift"

* held in phase B
alterparam hold_at=157.5u
alterparam hold_high=1
reset
save v(vout) v(xldo.boost) v(vin)
tran 50n 210u 0 200n
let t_end = time[length(time)-1]
if t_end < 209.9u
  echo "phase B run stopped at $&t_end s"
  quit 1
end
meas tran boost_held_b find v(xldo.boost) at=160u
meas tran vout_held_b avg v(vout) from=200u to=210u
meas tran half_held_b avg v(vout) from=200u to=205u
let boost_ratio = boost_held_b/v(vin)[0]
let error = (vout_held_b - 1.2)*1e3
let drift = (vout_held_b - half_held_b)*2e3
echo "boost_ratio_held_b = $&boost_ratio"
echo "error_held_b_mv = $&error"
echo "drift_held_b_mv = $&drift"
.endc
.end
