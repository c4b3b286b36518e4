* AUREL recovery after an overload that pulls VOUT to ground, normal and then eco
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 PWL(0 {vdd} 480u {vdd} 480.1u 0)
* The load is set in amps by v(iset) and fades out below 50 mV, so it pulls VOUT to
* ground without driving it below.
* normal, 1 mA, 20 mA from 160 to 180 us; eco from 480 us, 50 uA, 2 mA from 700 to 720 us
VISET iset 0 PWL(0 0 80u 0 85u 1m 160u 1m 160.1u 20m 180u 20m 180.1u 1m 480u 1m 490u 50u
+ 700u 50u 700.1u 2m 720u 2m 720.1u 50u)
BLOAD vout 0 I=v(iset)*tanh(max(v(vout), 0)/0.05)

.control
set num_threads=1
set xtrtol=7
save v(vout)
* Default tolerances with twice this step moved the figures (tt: range 32 against 25 mV,
* eco overload floor 0.58 against 0.00 V), so the run uses these.
option reltol=1e-4
if $?tightreltol
  option reltol=1e-5
end
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
tran 25n 1020u 0 $tmax

* Levels are averaged over whole chopping periods, since VOUT carries spikes at the
* clock edges in normal range. Recovery ends with the last period outside 1%.

* normal
let tend = 180.1u
let tlast = 480u
let tstart = tend - 20u
let tfin = tlast - 40u
meas tran floor min v(vout) from=$&tstart to=$&tend
meas tran vfinal avg v(vout) from=$&tfin to=$&tlast
meas tran peak max v(vout) from=$&tend to=$&tlast
let back = tend
let t0 = tend
while t0 < tfin
  let t1 = t0 + 10u
  meas tran level avg v(vout) from=$&t0 to=$&t1
  if abs(level - vfinal) > 0.01*vfinal
    let back = t1
  end
  let t0 = t1
end
let rec_normal = (back - tend)*1e6
let over_normal = (peak - vfinal)*1e3
echo "normal_floor_v = $&floor"
echo "normal_final_v = $&vfinal"
echo "normal_overshoot_mv = $&over_normal"
echo "normal_recovery_us = $&rec_normal"

* eco
let tend = 720.1u
let tlast = 1020u
let tstart = tend - 20u
let tfin = tlast - 40u
meas tran floor min v(vout) from=$&tstart to=$&tend
meas tran vfinal avg v(vout) from=$&tfin to=$&tlast
meas tran peak max v(vout) from=$&tend to=$&tlast
let back = tend
let t0 = tend
while t0 < tfin
  let t1 = t0 + 10u
  meas tran level avg v(vout) from=$&t0 to=$&t1
  if abs(level - vfinal) > 0.01*vfinal
    let back = t1
  end
  let t0 = t1
end
let rec_eco = (back - tend)*1e6
let over_eco = (peak - vfinal)*1e3
echo "eco_floor_v = $&floor"
echo "eco_final_v = $&vfinal"
echo "eco_overshoot_mv = $&over_eco"
echo "eco_recovery_us = $&rec_eco"

let worst = max(rec_normal, rec_eco)
echo "recovery_us = $&worst"
.endc
.end
