* AUREL quiescent current at no load, eco then normal, chopper running
.include spice/aurel_ldo.spice
.include bench/sources.inc
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 PWL(0 0 90u 0 90.1u {vdd})

.control
set num_threads=1
save v(vout) i(VIN)
tran 50n 190u 0 200n

* whole chopping periods, eco first, normal once the switch has settled
meas tran ivin_eco avg i(VIN) from=50u to=90u
meas tran ivin_normal avg i(VIN) from=150u to=190u
meas tran vout_eco avg v(vout) from=50u to=90u
meas tran vout_normal avg v(vout) from=150u to=190u
let iq_eco = -ivin_eco*1e6
let iq_normal = -ivin_normal*1e6
echo "iq_eco_ua = $&iq_eco"
echo "iq_normal_ua = $&iq_normal"
echo "vout_eco_v = $&vout_eco"
echo "vout_normal_v = $&vout_normal"
.endc
.end
