* AUREL model bench, the amplifier's own chopping residual in its unity loop, normal range
* X stands where VOUT/2 stands in the regulator, so the offsets are read on X against the
* reference source: they then hold the average currents that the switches pump into FB
* through 250 kOhm and into VREF through 10 kOhm, as VOUT does. FB against VREF is printed
* beside them.
.include bench/ea_loop.inc

* clock, chopping or held in one phase from the start (low for phase A, high for phase B)
.param chop=1 hold_high=0
VCLKRUN clk_run 0 PULSE(0 1 5u 10n 10n 4.99u 10u)
BCLK clk_src 0 V={vdd}*(chop*v(clk_run) + (1 - chop)*hold_high)

.control
set num_threads=1
option klu

* chopped
* At ss_cold the bias comes up 50 us after enable with boost low, and X is within 10 uV of its
* final level by 140 us (sample 2).
save v(x) v(fb) v(vref) v(vref_src) v(p1) v(p2)
tran 20n 180u 0 100n
let t_end = time[length(time)-1]
if t_end < 179.9u
  echo "chopped run stopped at $&t_end s"
  quit 1
end
let on_x = v(x) - v(vref_src)
let on_fb = v(fb) - v(vref)
meas tran x_chopped avg on_x from=160u to=180u
meas tran early_chopped avg on_x from=140u to=160u
meas tran fb_chopped avg on_fb from=160u to=180u
let offset = x_chopped*1e3
let drift = (x_chopped - early_chopped)*1e3
let fb_offset = fb_chopped*1e3
echo "amp_chopped_mv = $&offset"
echo "amp_drift_chopped_mv = $&drift"
echo "amp_fb_chopped_mv = $&fb_offset"
wrdata amplifier_clocks.txt v(p1) v(p2)

* held in phase A
alterparam chop=0
reset
save v(x) v(fb) v(vref) v(vref_src)
tran 20n 180u 0 1u
let t_end = time[length(time)-1]
if t_end < 179.9u
  echo "phase A run stopped at $&t_end s"
  quit 1
end
let on_x = v(x) - v(vref_src)
let on_fb = v(fb) - v(vref)
meas tran x_held_a avg on_x from=160u to=180u
meas tran early_held_a avg on_x from=140u to=160u
meas tran fb_held_a avg on_fb from=160u to=180u
let offset = x_held_a*1e3
let drift = (x_held_a - early_held_a)*1e3
let fb_offset = fb_held_a*1e3
echo "amp_held_a_mv = $&offset"
echo "amp_drift_held_a_mv = $&drift"
echo "amp_fb_held_a_mv = $&fb_offset"

* held in phase B
alterparam hold_high=1
reset
save v(x) v(fb) v(vref) v(vref_src)
tran 20n 180u 0 1u
let t_end = time[length(time)-1]
if t_end < 179.9u
  echo "phase B run stopped at $&t_end s"
  quit 1
end
let on_x = v(x) - v(vref_src)
let on_fb = v(fb) - v(vref)
meas tran x_held_b avg on_x from=160u to=180u
meas tran early_held_b avg on_x from=140u to=160u
meas tran fb_held_b avg on_fb from=160u to=180u
let offset = x_held_b*1e3
let drift = (x_held_b - early_held_b)*1e3
let fb_offset = fb_held_b*1e3
echo "amp_held_b_mv = $&offset"
echo "amp_drift_held_b_mv = $&drift"
echo "amp_fb_held_b_mv = $&fb_offset"
.endc
.end
