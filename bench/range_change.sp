* AUREL output excursion when RANGE changes under a 100 uA load
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
* eco is settled 300 us after enable at ss_cold, boost over and five eco time constants passed
VRANGE range_src 0 PWL(0 0 350u 0 350.1u {vdd} 550u {vdd} 550.1u 0)
ILOAD vout 0 PWL(0 0 80u 0 85u 100u)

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
set tmax = 50n
if $?halfstep
  set tmax = 25n
end
tran 25n 750u 0 $tmax

* level before each change, over whole chopping periods
meas tran v_eco avg v(vout) from=310u to=350u
meas tran v_normal avg v(vout) from=510u to=550u
meas tran up_top max v(vout) from=350u to=510u
meas tran up_bottom min v(vout) from=350u to=510u
meas tran down_top max v(vout) from=550u to=750u
meas tran down_bottom min v(vout) from=550u to=750u
let up_dev = max(up_top - v_eco, v_eco - up_bottom)*1e3
let down_dev = max(down_top - v_normal, v_normal - down_bottom)*1e3
let worst = max(up_dev, down_dev)

* steady clock-edge spikes before each change, for comparison
meas tran eco_top max v(vout) from=310u to=350u
meas tran eco_bottom min v(vout) from=310u to=350u
meas tran normal_top max v(vout) from=510u to=550u
meas tran normal_bottom min v(vout) from=510u to=550u
let eco_spike = max(eco_top - v_eco, v_eco - eco_bottom)*1e3
let normal_spike = max(normal_top - v_normal, v_normal - normal_bottom)*1e3
echo "eco_spike_mv = $&eco_spike"
echo "normal_spike_mv = $&normal_spike"
echo "to_normal_mv = $&up_dev"
echo "to_eco_mv = $&down_dev"
echo "excursion_mv = $&worst"
.endc
.end
