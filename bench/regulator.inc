* the regulator with its logic as XSPICE gates, on the pin impedances of its sources
* A deck that includes this sets .param ctrl_ready (0 for the reset state, 1 for the
* state after READY) and `set xtrtol=7` in its control block.
.include build/spice/aurel_ctrl_xspice.spice
.include build/spice/aurel_ldo_xspice.spice
.include bench/sources.inc
XLDO vin 0 vout vref clk en range ready aurel_ldo_xspice
