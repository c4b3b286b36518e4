* AUREL undershoot for a 0.1 to 3 mA load step with 10 us edges, normal range
.include bench/regulator.inc
.include bench/started.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 80u 0 85u 100u 160u 100u 170u 3m)

.control
set num_threads=1
set xtrtol=7
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
* The undershoot moved 4 mV at ss_cold between the default reltol and 1e-4.
option reltol=1e-4
if $?tightreltol
  option reltol=1e-5
end
save v(vout)
tran 50n 260u 0 $tmax
meas tran vbefore avg v(vout) from=130u to=160u
meas tran vlow min v(vout) from=160u to=260u
meas tran vafter avg v(vout) from=220u to=260u
let undershoot = (vbefore - vlow)*1e3
let shift = (vafter - vbefore)*1e3
echo "undershoot_mv = $&undershoot"
echo "load_shift_mv = $&shift"

* waveform for the datasheet, resampled so the file stays small
set source = $curplot
setplot new
compose time start=140u stop=260u step=0.1u
setscale time
let vout = interpolate({$source}.v(vout))
set wr_singlescale
set wr_vecnames
wrdata loadstep_wave.dat vout
setplot $source
.endc
.end
