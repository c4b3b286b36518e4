* two flops and a gate, in the layout the netlist script writes
.subckt aurel_ctrl VIN VSS CLK bias_ok boost READY
X_1_ count_0_ VSS VSS VIN VIN n_1_ sky130_fd_sc_hd__clkinv_1
X_2_ CLK n_1_ bias_ok VSS VSS VIN VIN READY sky130_fd_sc_hd__dfrtp_1
X_3_ CLK n_1_ bias_ok VSS VSS VIN VIN boost sky130_fd_sc_hd__dfstp_1
X_4_ CLK n_1_ bias_ok VSS VSS VIN VIN count_0_ sky130_fd_sc_hd__dfrtp_1
.ends aurel_ctrl
