* aurel_clk: non-overlapping chopper clocks
.subckt aurel_clk VIN VSS CLK EN p1 p1b p2 p2b

* Schmitt NAND of CLK and EN, high selects phase A
* EN low holds sel_a high and stops the stack, so a running CLK moves no output.
XSP1 sp_mid CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2 sel_a CLK sp_mid VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP3 sp_mid sel_a VSS VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hysteresis feedback
XSPE sel_a EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN2 sel_a CLK sn_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1 sn_mid CLK sn_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3 sn_mid sel_a VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hysteresis feedback
XSNE sn_low EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase B select
XBP sel_b sel_a VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN sel_b sel_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR latch, phase A side
XAP1 a_nor sel_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAP2 a_int b_late a_nor VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN1 a_int sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAN2 a_int b_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR latch, phase B side
XBP1 b_nor sel_a VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBP2 b_int a_late b_nor VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN1 b_int sel_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBN2 b_int a_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay, phase A side
* Long channels set the dead time, so it follows process like a gate delay. Only CH1 needs it.
* CH2 and CH3 overlap for all of it and the cascodes see a disturbance for as long, so it is
* kept to 2.6 to 7.6 ns.
XADP1 a_mid a_int VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage
XADN1 a_mid a_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XADP2 a_late a_mid VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage
XADN2 a_late a_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay, phase B side
XBDP1 b_mid b_int VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage
XBDN1 b_mid b_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBDP2 b_late b_mid VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow stage
XBDN2 b_late b_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers, phase A
XO1P p1b a_late VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, slow input
XO1N p1b a_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2P p1 p1b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ four switch gates
XO2N p1 p1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers, phase B
XO3P p2b b_late VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, slow input
XO3N p2b b_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO4P p2 p2b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ four switch gates and a clock pin
XO4N p2 p2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
Cw_sel_a sel_a VSS 1f  $ wire estimate
Cw_sel_b sel_b VSS 1f  $ wire estimate
Cw_a_int a_int VSS 1f  $ wire estimate
Cw_b_int b_int VSS 1f  $ wire estimate
Cw_a_late a_late VSS 1f  $ wire estimate
Cw_b_late b_late VSS 1f  $ wire estimate
.ends aurel_clk
