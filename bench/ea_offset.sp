* AUREL amplifier alone in a unity loop: residual input offset, chopper running, normal range
* X drives FB through 250 kOhm, the divider's source impedance, and the amplifier runs from
* the real bias and clocks. The offset is FB - VREF averaged over whole chopping periods.
.include spice/aurel_bias.spice
.include spice/aurel_clk.spice
.include spice/aurel_fb.spice
.include bench/ea_loop.inc

VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)

.control
set num_threads=1
option klu
save v(fb) v(vref) v(x)
* At ss_cold sample 2 the average over a period is within 30 uV of its final value by 70 us
* and within 10 uV by 80 us (extracted).
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
tran 20n 100u 0 $tmax
let diff = v(fb) - v(vref)
meas tran offset avg diff from=80u to=100u
meas tran early avg diff from=60u to=80u
let offset_mv = offset*1000
let drift_uv = (offset - early)*1e6
echo "offset_mv = $&offset_mv"
echo "drift_uv = $&drift_uv"
.endc
.end
