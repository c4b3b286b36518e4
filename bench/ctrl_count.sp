* aurel_ctrl as transistors, clocked by aurel_clk and reset by aurel_bias, eco range
VIN vin 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
RCLK clk_src clk 1k
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
REN en_src en 1k

* reference on the regulator's pin impedance
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
CREF vref 0 2p

Xbias vin 0 en 0 boost vref vbp vcp vcn vbn normal strong bias_ok aurel_bias
Xclk vin 0 clk bias_ok p1 p1b p2 p2b aurel_clk
Xctrl vin 0 p2 bias_ok boost ready aurel_ctrl

* wire estimates as in the top; the bias lines see only their wires here
Cw_bias_ok bias_ok 0 10f
Cw_p2 p2 0 8f
Cw_vbp vbp 0 20f
Cw_vcp vcp 0 20f
Cw_vcn vcn 0 20f
Cw_vbn vbn 0 20f

.include bench/ready_load.inc

* transistor flops count only at tight tolerances
.option reltol=1e-4 trtol=1

.control
set num_threads=1
save v(p2) v(bias_ok) v(boost) v(ready) v(xctrl.run) v(vin)
tran 50n 290u 0 200n

* periods counted from the synchroniser's release
let half = 0.5*v(vin)[0]
meas tran t_run when v(xctrl.run)=half rise=1
meas tran t_boost when v(boost)=half fall=1
meas tran t_ready when v(ready)=half rise=1
meas tran boost_start find v(boost) at=2u
let boost_periods = (t_boost - t_run)/10u
let ready_periods = (t_ready - t_run)/10u
echo "boost_start_v = $&boost_start"
echo "boost_periods = $&boost_periods"
echo "ready_periods = $&ready_periods"
.endc
.end
