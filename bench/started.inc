* start-up from the regulator off, shared by the benches that judge it settled
* With EN high at the operating point the closed loop has false solutions (VOUT near -3 V
* or above VIN, or res_xhigh_po out of range), so these benches take the operating point
* with EN low, where only the off state exists, and enable the regulator at 1 us. Normal
* range is up by 80 us at ss_cold, and eco's boost ends 135 us after enable.
.param ctrl_ready=0
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
.include bench/divider_off.inc
.ic v(xldo.fb)=0
