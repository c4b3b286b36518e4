* AUREL model bench, eco start-up at 50 uA with the chopper held in phase A, then in phase B
* model/model_bench.py takes the state at 250 us, in phase A, as .nodeset for the noise
* and loop response decks, because with EN high the operating-point search alone finds
* false states. Phase B follows from phase A on a clock step, since a start-up held in phase B
* stopped on a time step too small at ss_cold, just as the load came in.
.include bench/model_open.inc
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
VRANGE range_src 0 0
VCLK clk_src 0 PWL(0 0 255u 0 255.01u {vdd})
VBOOST boost_src 0 PWL(0 {vdd} 150u {vdd} 151u 0)
ILOAD vout 0 PWL(0 0 80u 0 85u 50u)

.control
set num_threads=1
option reltol=1e-4
tran 10u 400u 0 500n
let t_end = time[length(time)-1]
if t_end < 399.9u
  echo "start-up stopped at $&t_end s"
  quit 1
end
meas tran vout_a avg v(vout) from=240u to=250u
meas tran early_a avg v(vout) from=220u to=230u
meas tran vout_b avg v(vout) from=390u to=400u
meas tran early_b avg v(vout) from=370u to=380u
let drift_a = (vout_a - early_a)*1e3
let drift_b = (vout_b - early_b)*1e3
echo "eco_held_a_v = $&vout_a"
echo "eco_drift_a_mv = $&drift_a"
echo "eco_held_b_v = $&vout_b"
echo "eco_drift_b_mv = $&drift_b"

* every node on a 10 us grid, which holds the point at 250 us
linearize
set filetype=ascii
write start.raw
.endc
.end
