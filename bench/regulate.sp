* AUREL regulation from no load to each range's maximum and back, chopper running
* Each level holds for 80 us and is read over its last two chopping periods, so
* every level gets a 50 us settling window after its 10 us edge.
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 PWL(0 0 300u 0 300.1u {vdd})
* eco: none, 10 uA, 200 uA, none; normal: none, 0.1, 1, 3, 0.1, 3 mA, none
ILOAD vout 0 PWL(0 0 60u 0 70u 10u 140u 10u 150u 200u 220u 200u 230u 0
+ 380u 0 390u 100u 460u 100u 470u 1m 540u 1m 550u 3m 620u 3m 630u 100u
+ 700u 100u 710u 3m 780u 3m 790u 0)

.control
set num_threads=1
save v(vout)
tran 50n 860u 0 200n

* peak-to-peak in each read window shows any ringing that outlasts the settling window
set worst = 0
set swing_worst = 0
foreach tend 60u 140u 220u 300u 380u 460u 540u 620u 700u 780u 860u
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
meas tran at1ma avg v(vout) from=520u to=540u
let error = (at1ma - 1.2)*1e3

* peaks after the releases
meas tran peak_eco max v(vout) from=220u to=300u
meas tran peak_normal max v(vout) from=620u to=700u
meas tran peak_normal_zero max v(vout) from=780u to=860u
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
