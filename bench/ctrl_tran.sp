ctrl_tran: aurel_ctrl from its gate netlist, counted in clock periods after bias_ok

* CLK stands for p2, the buffered clock from aurel_clk, so it gets 1 ns edges through 1k.
* With 10 ns edges the flops race through and the counter shifts instead of counting.
* bias_ok rises off the clock edges at 23 us, then falls at 300 us to show the reset.
* reltol is tightened because at the default the flops sometimes missed an edge in ngspice
* (the count went from 11 to 15) although the netlist counts correctly in Icarus.
Vdd vin 0 {vdd}
Vmeas vin vin_l 0
Vclk clk_src 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
Rclk clk_src clk 1k
Vok ok_src 0 pwl(0 0 23u 0 23.1u {vdd} 300u {vdd} 300.1u 0)
Rok ok_src bias_ok 1k

Xdut vin_l 0 clk bias_ok boost ready aurel_ctrl

* loads: the range NOR in aurel_bias on boost, an inverter on READY
Xlb_n lb boost 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlb_p lb boost vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.include bench/ready_load.inc

.option reltol=1e-4

.control
set num_threads=1
save clk bias_ok boost ready i(Vmeas)
tran 10n 310u

let half = 0.5 * vecmax(v(clk))
meas tran t_ok when v(bias_ok)=half rise=1
meas tran t_boost when v(boost)=half fall=1
meas tran t_ready when v(ready)=half rise=1
let boost_periods = (t_boost - t_ok) / 10u
let ready_periods = (t_ready - t_ok) / 10u
echo "boost_periods = $&boost_periods"
echo "ready_periods = $&ready_periods"

* boost before bias_ok and READY low until then
meas tran boost_early find v(boost) at=20u
meas tran ready_early find v(ready) at=20u

* idle supply current with the counter's clock gated
meas tran idd_idle avg i(Vmeas) from=280u to=300u
let idd_idle_na = idd_idle * 1e9
echo "idd_idle_na = $&idd_idle_na"

* reset by bias_ok low
meas tran boost_reset find v(boost) at=309u
meas tran ready_reset find v(ready) at=309u
.endc
.end
