* AUREL ripple at the chopping frequency, eco range, 50 uA
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 0
ILOAD vout 0 PWL(0 0 80u 0 85u 50u)

.control
set num_threads=1
set xtrtol=7
option klu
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
tran 50n 278u 0 $tmax

* A stopped run would leave the measures on their old values.
let t_end = time[length(time)-1]
if t_end < 277.9u
  echo "run stopped at $&t_end s, no ripple figure"
  quit
end

* Peak-to-peak within each of three whole chopping periods, 110 us after boost ends at
* ss_cold, each period starting between two clock edges. The eco level still rises there by
* up to 0.4 mV a period, which a single window over all three would count as ripple. In two
* ss_cold samples (extracted amplifier) the largest period read 2.32 and 3.69 mV here, and
* 2.14 and 3.61 mV at 320 us.
set worst = 0
foreach start 247.5u 257.5u 267.5u
  let stop = $start + 10u
  meas tran top max v(vout) from=$start to=$&stop
  meas tran bottom min v(vout) from=$start to=$&stop
  let swing = (top - bottom)*1e3
  if swing > $worst
    set worst = "$&swing"
  end
end
meas tran first avg v(vout) from=247.5u to=257.5u
meas tran last avg v(vout) from=267.5u to=277.5u
meas tran vavg avg v(vout) from=247.5u to=277.5u
meas tran boost_v find v(xldo.boost) at=247.5u
let drift = (last - first)*1e3
let boost_ratio = boost_v/v(vin)[0]
echo "boost_v = $&boost_v"
echo "settle_drift_mv = $&drift"
if boost_ratio < 0.5
  echo "ripple_mv = $worst"
else
  echo "boost still high at the read window, no ripple figure"
end
echo "vout_v = $&vavg"

* waveform for the datasheet, resampled so the file stays small
set source = $curplot
setplot new
compose time start=237.5u stop=277.5u step=20n
setscale time
let vout = interpolate({$source}.v(vout))
set wr_singlescale
set wr_vecnames
wrdata ripple_wave.dat vout
setplot $source
.endc
.end
