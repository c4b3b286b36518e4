* AUREL output error, normal range, 100 uA, chopper running
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
* The operating point is taken with the chopper held in phase A and the logic past READY.
* The load ramps in over 5 us and chopping begins at 10 us.
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 5u 100u)

.control
set num_threads=1
save v(vout) v(ready)
tran 50n 90u 0 200n
meas tran vout_avg avg v(vout) from=50u to=90u
meas tran ready_v find v(ready) at=90u
let error = (vout_avg - 1.2)*1e3
echo "error_mv = $&error"
echo "ready_v = $&ready_v"
.endc
.end
