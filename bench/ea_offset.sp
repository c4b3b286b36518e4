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
* At ss_cold the bias reaches this loop late: in the clean-clone CI run of 6584197 two ss_cold
* samples were still slewing at 100 us. Read from 160 us, the 30 ss_cold samples moved by at most
* 35 uV between the two windows (signoff sim ea_offset --corner ss_cold, extracted). A sample that
* moves by 200 uV or more gives no figure, so an unsettled run fails instead of passing.
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
tran 20n 180u 0 $tmax
let diff = v(fb) - v(vref)
meas tran offset avg diff from=160u to=180u
meas tran early avg diff from=140u to=160u
let offset_mv = offset*1000
let drift_uv = (offset - early)*1e6
echo "drift_uv = $&drift_uv"
if abs(drift_uv) < 200
  echo "offset_mv = $&offset_mv"
else
  echo "still settling at 140 us, no offset figure"
end
.endc
.end
