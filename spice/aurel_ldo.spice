* AUREL capless regulator, top level
.subckt aurel_ldo VIN VSS VOUT VREF CLK EN RANGE READY

* bias, boost and range scaling
Xbias VIN VSS EN RANGE boost VREF vbp vcp vcn vbn normal strong bias_ok aurel_bias

* chopper clocks
* The clock driver and the amplifier wait for bias_ok, so nothing moves before the bias runs.
Xclk VIN VSS CLK bias_ok p1 p1b p2 p2b aurel_clk

* error amplifier
Xea VIN VSS bias_ok VREF FB X CMP p1 p1b p2 p2b vbp vcp vcn vbn strong aurel_ea

* driver and pass device
* G stays at VIN and the driver stays open until bias_ok, so VOUT is never charged with the loop out of control.
Xdrv VIN VSS bias_ok normal X G VOUT vbn FB VREF aurel_drv

* divider and compensation
Xfb VOUT FB CMP X normal VSS aurel_fb

* start-up sequencer, standard cells on VIN
Xctrl VIN VSS p2 bias_ok boost READY aurel_ctrl

* wire estimates
Cw_x X VSS 20f
Cw_g G VSS 40f
Cw_cmp CMP VSS 15f
Cw_fb FB VSS 15f
Cw_bias_ok bias_ok VSS 10f
Cw_normal normal VSS 10f
.ends aurel_ldo
