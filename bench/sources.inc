* bench sources: supply, reference, pin drivers
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
CREF vref 0 2p
RCLK clk_src clk 1k
REN en_src en 1k
RRANGE range_src range 1k
XLDO vin 0 vout vref clk en range ready aurel_ldo
