* AUREL model bench, eco output noise at 50 uA with the chopper held in phase A
* The deck that model/model_bench.py writes adds the start-up's final state as .nodeset and
* a 4kT/R current across every poly resistor that the kit leaves silent in .noise. Only the
* first analysis of a session keeps to the state that the nodesets give, so the loop response
* has a deck of its own.
.include bench/model_open.inc
VEN en_src 0 {vdd}
VRANGE range_src 0 0
VCLK clk_src 0 0
VBOOST boost_src 0 0
ILOAD vout 0 50u

.control
set num_threads=1
op
let level = v(vout)
echo "noise_vout_v = $&level"
noise v(vout) VREFSRC dec 40 10 200k
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
