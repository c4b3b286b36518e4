aurel_clk at 100 kHz with its switch-gate loads

VIN vin 0 {vdd}
Vsupply vin vin_clk 0

* CLK and EN through 1 kOhm, 10 ns edges
Vclk clk_src 0 pulse(0 {vdd} 2u 10n 10n 4.99u 10u)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
Ren en_src en 1k

XCLK vin_clk 0 clk en p1 p1b p2 p2b aurel_clk

* chopper switch gates at their working levels
* CH1 on p1 and p2, CH2 on p2b and p1b, CH3 on p2 and p1
Vgate_in gate_in 0 0.6
Vfold fold 0 0.18
Vmirror mirror 0 {vdd-0.18}
XL1A gate_in p1 gate_in 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1B gate_in p1 gate_in 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1C fold p2b fold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1D fold p2b fold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2A gate_in p2 gate_in 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2B gate_in p2 gate_in 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2C fold p1b fold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2D fold p1b fold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1E mirror p2 mirror vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1F mirror p2 mirror vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2E mirror p1 mirror vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2F mirror p1 mirror vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_p1 p1 0 5f
Cw_p2 p2 0 8f
Cw_p1b p1b 0 3f
Cw_p2b p2b 0 3f

* flip-flop clock pin on p2
XFFP ff_clk p2 vin vin sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=2.22 ps=2.22
XFFN ff_clk p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save p1 p1b p2 p2b clk vin vsupply#branch
tran 0.5n 32u
let half = v(vin)[0]/2
set half = $&half

* non-overlap at the CLK rising edge (p1 falls, then p2 rises)
meas tran t_p1_fall when v(p1)=$half fall=1 from=21u
meas tran t_p2_rise when v(p2)=$half rise=1 from=21u
meas tran t_p2b_fall when v(p2b)=$half fall=1 from=21u
meas tran t_p1b_rise when v(p1b)=$half rise=1 from=21u
* non-overlap at the CLK falling edge (p2 falls, then p1 rises)
meas tran t_p2_fall when v(p2)=$half fall=1 from=26u
meas tran t_p1_rise when v(p1)=$half rise=1 from=26u
meas tran t_p1b_fall when v(p1b)=$half fall=1 from=26u
meas tran t_p2b_rise when v(p2b)=$half rise=1 from=26u
let gap_rise_ns = (t_p2_rise - t_p1_fall)*1e9
let gap_fall_ns = (t_p1_rise - t_p2_fall)*1e9
* CH2 and CH3 overlap: both of their phases conduct while p1b and p2b are both high
let ch2_rise_ns = (t_p2b_fall - t_p1b_rise)*1e9
let ch2_fall_ns = (t_p1b_fall - t_p2b_rise)*1e9
echo "clk_nonoverlap_rise_ns = $&gap_rise_ns"
echo "clk_nonoverlap_fall_ns = $&gap_fall_ns"
echo "clk_ch2_overlap_rise_ns = $&ch2_rise_ns"
echo "clk_ch2_overlap_fall_ns = $&ch2_fall_ns"

* delay from CLK to the first moving output
meas tran t_clk_rise when v(clk)=$half rise=1 from=21u
let delay_ns = (t_p1_fall - t_clk_rise)*1e9
echo "clk_delay_ns = $&delay_ns"

* output edges, 10 to 90 percent
let lo = 0.1*v(vin)[0]
let hi = 0.9*v(vin)[0]
set lo = $&lo
set hi = $&hi
meas tran p1_f1 when v(p1)=$lo fall=1 from=21u
meas tran p1_f0 when v(p1)=$hi fall=1 from=21u
meas tran p2_r0 when v(p2)=$lo rise=1 from=21u
meas tran p2_r1 when v(p2)=$hi rise=1 from=21u
meas tran p1b_r0 when v(p1b)=$lo rise=1 from=21u
meas tran p1b_r1 when v(p1b)=$hi rise=1 from=21u
meas tran p2b_f1 when v(p2b)=$lo fall=1 from=21u
meas tran p2b_f0 when v(p2b)=$hi fall=1 from=21u
let p1_fall_ns = (p1_f1 - p1_f0)*1e9
let p2_rise_ns = (p2_r1 - p2_r0)*1e9
let p1b_rise_ns = (p1b_r1 - p1b_r0)*1e9
let p2b_fall_ns = (p2b_f1 - p2b_f0)*1e9
echo "clk_p1_fall_ns = $&p1_fall_ns"
echo "clk_p2_rise_ns = $&p2_rise_ns"
echo "clk_p1b_rise_ns = $&p1b_rise_ns"
echo "clk_p2b_fall_ns = $&p2b_fall_ns"

* supply current over two whole periods, and while EN is low
meas tran iavg avg vsupply#branch from=12u to=32u
meas tran ioff avg vsupply#branch from=0.2u to=0.9u
let iavg_na = abs(iavg)*1e9
let ioff_na = abs(ioff)*1e9
echo "clk_supply_na = $&iavg_na"
echo "clk_supply_en_low_na = $&ioff_na"

* resting phase with EN low
meas tran p1_mid find v(p1) at=0.5u
let p1_rest = p1_mid/v(vin)[0]
echo "clk_p1_rest_en_low = $&p1_rest"
.endc
.end
