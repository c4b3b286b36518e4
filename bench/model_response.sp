* AUREL model bench, eco loop response from VREF to VOUT at 50 uA with the chopper held in phase A
* model/model_bench.py adds the start-up's final state as .nodeset, as for the noise deck.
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
echo "response_vout_v = $&level"
ac dec 40 10 10meg
let response_re = real(v(vout))
let response_im = imag(v(vout))
wrdata response.txt response_re response_im
.endc
.end
