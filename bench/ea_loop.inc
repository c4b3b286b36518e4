* the amplifier alone in a unity loop, on the real bias and clocks, normal range
* Each deck gives VCLK (clk_src) and includes the cells itself. X drives FB through 250 kOhm,
* the divider's source impedance, and VREF comes through the pin impedance of sources.inc.
.include bench/sources.inc

VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
* With EN high the operating-point search fails and ngspice falls back to a short
* transient from an unpowered start, so the run starts off and enables at 1 us.
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
VRANGE range_src 0 {vdd}

Xbias vin 0 en range 0 vref vbp vcp vcn vbn normal strong bias_ok aurel_bias
Xclk vin 0 clk bias_ok p1 p1b p2 p2b aurel_clk
Xea vin 0 bias_ok vref fb x cmp p1 p1b p2 p2b vbp vcp vcn vbn strong aurel_ea

* unity loop and the regulator's loads on X and CMP
* aurel_fb itself gives Cc, Cx and the normal Rx, with its VOUT held at 1.2 V. Its own divider
* tap is left unused: the loop closes through RFB.
RFB x fb 250k
CFB fb 0 15f
XDRV nd x 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
VND nd 0 0.6
Xfb vout_held fb_unused cmp x vin 0 aurel_fb
VOUTHELD vout_held 0 1.2
