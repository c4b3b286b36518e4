* AUREL model bench, eco start-up at 50 uA with the chopper held in phase A, then in phase B
* model/model_bench.py takes the phase A state at the end as .nodeset for the noise and loop
* response decks, because with EN high the operating-point search alone finds false states.
.include bench/model_open.inc
.param phase=0
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
VRANGE range_src 0 0
VCLK clk_src 0 {phase*vdd}
VBOOST boost_src 0 PWL(0 {vdd} 150u {vdd} 151u 0)
ILOAD vout 0 PWL(0 0 80u 0 85u 50u)

.control
set num_threads=1
option reltol=1e-4

* phase A
tran 1u 300u 0 500n
let t_end = time[length(time)-1]
if t_end < 299.9u
  echo "phase A start-up stopped at $&t_end s"
  quit 1
end
set filetype=ascii
write start.raw
meas tran vout_a avg v(vout) from=290u to=300u
meas tran early_a avg v(vout) from=270u to=280u
let drift = (vout_a - early_a)*1e3
echo "eco_held_a_v = $&vout_a"
echo "eco_drift_a_mv = $&drift"

* phase B
alterparam phase=1
reset
tran 1u 300u 0 500n
let t_end = time[length(time)-1]
if t_end < 299.9u
  echo "phase B start-up stopped at $&t_end s"
  quit 1
end
meas tran vout_b avg v(vout) from=290u to=300u
meas tran early_b avg v(vout) from=270u to=280u
let drift = (vout_b - early_b)*1e3
echo "eco_held_b_v = $&vout_b"
echo "eco_drift_b_mv = $&drift"
.endc
.end
