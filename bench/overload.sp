* AUREL recovery after an overload that pulls VOUT to ground, normal and then eco
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
* The operating-point search can still leave FB at -3 V, which drags VREF below ground
* through the input chopper and holds bias_ok low, so VOUT and FB start held at their levels.
.ic v(vout)=1.2 v(xldo.fb)=0.6
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 PWL(0 {vdd} 380u {vdd} 380.1u 0)
* The load is set in amps by v(iset) and fades out below 50 mV, so it pulls VOUT to
* ground without driving it below.
* normal, 1 mA, 20 mA from 60 to 80 us; eco from 380 us, 50 uA, 2 mA from 600 to 620 us
VISET iset 0 PWL(0 0 5u 1m 60u 1m 60.1u 20m 80u 20m 80.1u 1m 380u 1m 390u 50u
+ 600u 50u 600.1u 2m 620u 2m 620.1u 50u)
BLOAD vout 0 I=v(iset)*tanh(max(v(vout), 0)/0.05)

.control
set num_threads=1
save v(vout)
* Default tolerances with twice this step moved the figures (tt: range 32 against 25 mV,
* eco overload floor 0.58 against 0.00 V), so the run uses these.
option reltol=1e-4
tran 25n 920u 0 100n

* Levels are averaged over whole chopping periods, since VOUT carries spikes at the
* clock edges in normal range. Recovery ends with the last period outside 1%.

* normal
let tend = 80.1u
let tlast = 380u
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
let tend = 620.1u
let tlast = 920u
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
