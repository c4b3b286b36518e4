* AUREL model bench, CH1 with its real sources and clocks, normal range, VOUT held at 1.2 V
* The loop is open here, so only the input switches, their
* sources and the gates of the input pair are read.
.include bench/model_open.inc
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
VRANGE range_src 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
* Boost stays high, so the bias and the clocks run by 15 us at ss_cold. In normal range it sets
* nothing else.
VBOOST boost_src 0 {vdd}
VOUTSRC vout 0 1.2

.control
set num_threads=1
save v(xldo.xea.gate_a) v(xldo.xea.gate_b) v(fb) v(vref) v(xldo.p1) v(xldo.p2) v(vin)
tran 2n 58u 0 50n
let t_end = time[length(time)-1]
if t_end < 57.9u
  echo "chopper run stopped at $&t_end s"
  quit 1
end
wrdata chopper.txt v(xldo.xea.gate_a) v(xldo.xea.gate_b) v(fb) v(vref) v(xldo.p1) v(xldo.p2)
echo "chopper_done = 1"
.endc
.end
