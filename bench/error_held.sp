* AUREL output error, normal range, 100 uA, chopper held in phase A
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 0
VEN en_src 0 {vdd}
VRANGE range_src 0 {vdd}
ILOAD vout 0 PWL(0 0 5u 100u)

.control
set num_threads=1
save v(vout)
tran 50n 40u 0 200n
meas tran vout_avg avg v(vout) from=20u to=40u
let error = (vout_avg - 1.2)*1e3
echo "error_mv = $&error"
.endc
.end
