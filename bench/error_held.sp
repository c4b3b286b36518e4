* AUREL output error, normal range, 100 uA, chopper held in phase A
.include bench/regulator.inc
.include bench/started.inc
.include bench/divider_off.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 0
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 80u 0 85u 100u)

.control
set num_threads=1
set xtrtol=7
set tmax = 200n
if $?halfstep
  set tmax = 100n
end
save v(vout)
tran 50n 170u 0 $tmax

* A stopped run would leave the measures on their old values.
let t_end = time[length(time)-1]
if t_end < 169.9u
  echo "run stopped at $&t_end s, no error figure"
  quit
end

* the same window as the chopped bench, over five time constants at ss_cold
meas tran vout_avg avg v(vout) from=130u to=170u
meas tran first_half avg v(vout) from=130u to=150u
let error = (vout_avg - 1.2)*1e3
let drift = (vout_avg - first_half)*2e3
echo "error_mv = $&error"
echo "settle_drift_mv = $&drift"
.endc
.end
