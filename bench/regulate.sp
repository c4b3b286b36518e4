* AUREL regulation from no load to each range's maximum and back, chopper running
* Each level is read over its last two chopping periods. Eco levels get 150 us after their
* 10 us edge and normal levels 50 us, about five loop time constants at ss_cold. The range
* change has a row of its own, so normal's first level is read 140 us after it.
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 PWL(0 0 840u 0 840.1u {vdd})
* eco: none, 10 uA, 200 uA, none; normal: none, 0.1, 1, 3, 0.1, 3 mA, none
ILOAD vout 0 PWL(0 0 300u 0 310u 10u 480u 10u 490u 200u 660u 200u 670u 0
+ 1000u 0 1010u 100u 1080u 100u 1090u 1m 1160u 1m 1170u 3m 1240u 3m 1250u 100u
+ 1320u 100u 1330u 3m 1400u 3m 1410u 0)

.control
set num_threads=1
set xtrtol=7
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
* The release peaks are fast, and at tt they moved 9 mV from the default reltol to 1e-4
* and 7 mV more from a 200 ns to a 100 ns step.
option reltol=1e-4
if $?tightreltol
  option reltol=1e-5
end
save v(vout)
tran 50n 1480u 0 $tmax

* Eco's first level is read from 144 us after boost ends. Peak-to-peak in each window shows
* any ringing that outlasts the settling time.
set worst = 0
set swing_worst = 0
foreach tend 300u 480u 660u 840u 1000u 1080u 1160u 1240u 1320u 1400u 1480u
  let tstart = $tend - 20u
  meas tran level avg v(vout) from=$&tstart to=$tend
  meas tran top max v(vout) from=$&tstart to=$tend
  meas tran bottom min v(vout) from=$&tstart to=$tend
  let err = (level - 1.2)*1e3
  let size = abs(err)
  let swing = (top - bottom)*1e3
  echo "level ending $tend: $&err mV, $&swing mV peak-to-peak"
  if size > $worst
    set worst = "$&size"
  end
  if swing > $swing_worst
    set swing_worst = "$&swing"
  end
end

* 1 mA, normal
meas tran at1ma avg v(vout) from=1140u to=1160u
let error = (at1ma - 1.2)*1e3

* peaks after the releases
meas tran peak_eco max v(vout) from=660u to=840u
meas tran peak_normal max v(vout) from=1240u to=1320u
meas tran peak_normal_zero max v(vout) from=1400u to=1480u
let rise_eco = (peak_eco - 1.2)*1e3
let rise_normal = (peak_normal - 1.2)*1e3
let rise_normal_zero = (peak_normal_zero - 1.2)*1e3
let rise_worst = max(rise_eco, max(rise_normal, rise_normal_zero))

echo "error_mv = $&error"
echo "worst_mv = $worst"
echo "settled_swing_mv = $swing_worst"
echo "release_eco_mv = $&rise_eco"
echo "release_normal_mv = $&rise_normal"
echo "release_normal_zero_mv = $&rise_normal_zero"
echo "release_peak_mv = $&rise_worst"
.endc
.end
