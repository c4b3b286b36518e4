# Yosys: aurel_ctrl to sky130_fd_sc_hd gates
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/ctrl/aurel_ctrl.v
file mkdir [file dirname $output]

# Keep to plain cells. The lpflow isolation and retention cells need their own
# power rails, and the probe cells have no SPICE model.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__*_0}

read_liberty -lib $liberty
read_slang rtl/aurel_ctrl.sv
hierarchy -check -top aurel_ctrl
synth -top aurel_ctrl -flatten

# flops and latches, then gates
dfflibmap {*}$avoid -liberty $liberty
abc {*}$avoid -liberty $liberty
# buffers on every port, so the analog blocks see kit cells at the interface
iopadmap -bits -inpad sky130_fd_sc_hd__clkbuf_1 X:A -outpad sky130_fd_sc_hd__buf_2 A:X
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $output
