* AUREL start-up from enable, eco range, no load
.include bench/regulator.inc
.param ctrl_ready=0
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
VEN en_src 0 PWL(0 0 10u 0 10.1u {vdd})
VRANGE range_src 0 0

.control
set num_threads=1
* The first rise after EN overshoots before the loop takes over, and at ngspice's trtol of 7
* the time step outran that peak: 40.4 mV at ff_hot with a 200 ns step, against 101.4 mV at
* trtol 1, reltol 1e-4 and 100 ns (doc/convergence.md).
set xtrtol=1
set tmax = 100n
if $?halfstep
  set tmax = 50n
end
option reltol=1e-4
if $?tightreltol
  option reltol=1e-5
end
save v(vout) v(ready) v(vin)
tran 50n 360u 0 $tmax

* final level over the last whole chopping periods, from 175 us after boost ends
meas tran vfinal avg v(vout) from=320u to=360u
let band = abs(v(vout) - vfinal) - 0.01*vfinal
meas tran tsettle when band=0 cross=last
let rdy = v(ready)/v(vin)
meas tran tready when rdy=0.5 rise=1
meas tran vpeak max v(vout) from=10u to=360u

let startup = (tsettle - 10.05u)*1e6
let ready_after = (tready - 10.05u)*1e6
let margin = ready_after - startup
let overshoot = (vpeak - vfinal)*1e3
echo "startup_us = $&startup"
echo "ready_us = $&ready_after"
echo "ready_margin_us = $&margin"
echo "vout_final_v = $&vfinal"
echo "overshoot_mv = $&overshoot"

* waveform for the datasheet, resampled so the file stays small
set source = $curplot
setplot new
compose time start=0 stop=360u step=0.5u
setscale time
let vout = interpolate({$source}.v(vout))
let ready = interpolate({$source}.v(ready))
let vin = interpolate({$source}.v(vin))
set wr_singlescale
set wr_vecnames
wrdata startup_wave.dat vout ready vin
setplot $source
.endc
.end
