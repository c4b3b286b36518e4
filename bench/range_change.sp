* AUREL output excursion when RANGE changes under a 100 uA load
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
VRANGE range_src 0 PWL(0 0 100u 0 100.1u {vdd} 300u {vdd} 300.1u 0)
ILOAD vout 0 PWL(0 0 5u 100u)

.control
set num_threads=1
save v(vout)
* Default tolerances with twice this step moved the figures (tt: range 32 against 25 mV,
* eco overload floor 0.58 against 0.00 V), so the run uses these.
option reltol=1e-4
tran 25n 500u 0 50n

* level before each change, over whole chopping periods
meas tran v_eco avg v(vout) from=60u to=100u
meas tran v_normal avg v(vout) from=260u to=300u
meas tran up_top max v(vout) from=100u to=260u
meas tran up_bottom min v(vout) from=100u to=260u
meas tran down_top max v(vout) from=300u to=500u
meas tran down_bottom min v(vout) from=300u to=500u
let up_dev = max(up_top - v_eco, v_eco - up_bottom)*1e3
let down_dev = max(down_top - v_normal, v_normal - down_bottom)*1e3
let worst = max(up_dev, down_dev)

* steady clock-edge spikes before each change, for comparison
meas tran eco_top max v(vout) from=60u to=100u
meas tran eco_bottom min v(vout) from=60u to=100u
meas tran normal_top max v(vout) from=260u to=300u
meas tran normal_bottom min v(vout) from=260u to=300u
let eco_spike = max(eco_top - v_eco, v_eco - eco_bottom)*1e3
let normal_spike = max(normal_top - v_normal, v_normal - normal_bottom)*1e3
echo "eco_spike_mv = $&eco_spike"
echo "normal_spike_mv = $&normal_spike"
echo "to_normal_mv = $&up_dev"
echo "to_eco_mv = $&down_dev"
echo "excursion_mv = $&worst"
.endc
.end
