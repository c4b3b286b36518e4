* AUREL model bench, eco start-up at 50 uA with the chopper held in phase A, then in phase B
* model/model_bench.py takes the state at 350 us, in phase A, as .nodeset for the noise
* and loop response decks, because with EN high the operating-point search alone finds
* false states. Phase B follows from phase A on a clock step, since a start-up held in phase B
* stopped on a time step too small at ss_cold, just as the load came in.
.include bench/model_open.inc
* the divider held at its off level through the operating point, as in the settled benches:
* without it the res_xhigh_po bodies ran off to thousands of volts in 5 of 30 tt samples of
* the clean-clone CI run of b047d85, and the start-up stopped at 1.1 us
.include bench/divider_off.inc
.ic v(fb)=0
VEN en_src 0 PWL(0 0 1u 0 1.1u {vdd})
VRANGE range_src 0 0
VCLK clk_src 0 PWL(0 0 355u 0 355.01u {vdd})
VBOOST boost_src 0 PWL(0 {vdd} 150u {vdd} 151u 0)
ILOAD vout 0 PWL(0 0 80u 0 85u 50u)
* At ss_cold one sample's phase A level still moved 1.2 mV in 20 us at 250 us, so phase A is
* read 200 us after boost falls. A large held offset makes a large clock step, which settled
* with a 32 us time constant at ss_cold, so phase B is read 235 us after it.

.control
set num_threads=1
option reltol=1e-4
tran 10u 600u 0 1u
let t_end = time[length(time)-1]
if t_end < 599.9u
  echo "start-up stopped at $&t_end s"
  quit 1
end
meas tran vout_a avg v(vout) from=340u to=350u
meas tran early_a avg v(vout) from=320u to=330u
meas tran vout_b avg v(vout) from=590u to=600u
meas tran early_b avg v(vout) from=570u to=580u
let drift_a = (vout_a - early_a)*1e3
let drift_b = (vout_b - early_b)*1e3
echo "eco_held_a_v = $&vout_a"
echo "eco_drift_a_mv = $&drift_a"
echo "eco_held_b_v = $&vout_b"
echo "eco_drift_b_mv = $&drift_b"

* every node on a 10 us grid, which holds the point at 350 us
linearize
set filetype=ascii
write start.raw
.endc
.end
