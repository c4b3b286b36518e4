* pin impedances of the regulator's sources
* Each bench gives VIN (vin), VREFSRC (vref_src), VCLK (clk_src), VEN (en_src) and VRANGE (range_src).
RREF vref_src vref 10k
CREF vref 0 2p
RCLK clk_src clk 1k
REN en_src en 1k
RRANGE range_src range 1k
