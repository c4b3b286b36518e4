* four open-loop copies of the regulator for the loop bench, chopper held by phase
.include build/spice/aurel_ldo_open.spice
* Each deck gives VEN (en_src), VRANGE (range_src), VBOOST (boost_src) and the loads ILOAD1 to ILOAD4.
* Copies 1 and 2 break the loop at FB, 3 and 4 at CMP. The injection sources carry no DC,
* so all four copies share one operating point.

.subckt loop_copy vin clk_src en_src range_src boost vout fb_ea fb_div cmp_ea cmp_fb
VREFSRC vref_src 0 0.6
.include bench/sources.inc
XLDO vin 0 vout vref clk en range boost fb_ea fb_div cmp_ea cmp_fb aurel_ldo_open
.ends loop_copy

VIN vin 0 {vdd}
VCLK clk_src 0 {phase*vdd}
RBOOST boost_src boost 1k

* FB break
X1 vin clk_src en_src range_src boost vout1 fbx1 fby1 cmp1 cmp1 loop_copy
VINJ1 fbx1 fby1 dc 0 ac 1
X2 vin clk_src en_src range_src boost vout2 fbx2 fby2 cmp2 cmp2 loop_copy
VAM2 fbx2 fby2 dc 0
IINJ2 0 fbx2 dc 0 ac 1

* CMP break
X3 vin clk_src en_src range_src boost vout3 fb3 fb3 cmpx3 cmpy3 loop_copy
VINJ3 cmpx3 cmpy3 dc 0 ac 1
X4 vin clk_src en_src range_src boost vout4 fb4 fb4 cmpx4 cmpy4 loop_copy
VAM4 cmpx4 cmpy4 dc 0
IINJ4 0 cmpx4 dc 0 ac 1
