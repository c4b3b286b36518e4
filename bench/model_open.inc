* the open-loop regulator closed again at FB and CMP, logic left out, for the model bench
* Each deck gives VEN (en_src), VRANGE (range_src), VCLK (clk_src) and VBOOST (boost_src).
.include build/spice/aurel_ldo_open.spice
.include bench/sources.inc
XLDO vin 0 vout vref clk en range boost fb fb cmp cmp aurel_ldo_open
VIN vin 0 {vdd}
VREFSRC vref_src 0 dc 0.6 ac 1
RBOOST boost_src boost 1k
