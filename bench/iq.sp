* AUREL quiescent current at no load, eco then normal, chopper running
* The logic stays transistors here. It is loaded in its state after READY, but bias_ok
* holds it in reset for about 23 us after the start, so it runs through boost once more
* (12 clock periods) and both windows come after boost has ended.
.include spice/aurel_ldo.spice
.include bench/sources.inc
XLDO vin 0 vout vref clk en range ready aurel_ldo
VIN vin 0 {vdd}
VREFSRC vref_src 0 0.6
.include build/ctrl/ready_state.inc
.include bench/settled_op.inc
VCLK clk_src 0 PULSE(0 {vdd} 10u 10n 10n 4.99u 10u)
VEN en_src 0 {vdd}
VRANGE range_src 0 PWL(0 0 240u 0 240.1u {vdd})

* transistor flops count only at tight tolerances
.option reltol=1e-4 trtol=1

.control
set num_threads=1
set tmax = 200n
if $?halfstep
  set tmax = 100n
end
save v(vout) i(VIN) v(xldo.boost) v(vin)
tran 50n 340u 0 $tmax

* A miscounting logic leaves boost high and the eco figure at boosted currents, so the
* figures are printed only with boost low at the start of each window.
meas tran boost_eco find v(xldo.boost) at=200u
meas tran boost_normal find v(xldo.boost) at=300u
meas tran ivin_eco avg i(VIN) from=200u to=240u
meas tran ivin_normal avg i(VIN) from=300u to=340u
meas tran vout_eco avg v(vout) from=200u to=240u
meas tran vout_normal avg v(vout) from=300u to=340u
let iq_eco = -ivin_eco*1e6
let iq_normal = -ivin_normal*1e6
let boost_limit = 0.2*v(vin)[0]
let eco_offset = abs(vout_eco - 1.2)
let normal_offset = abs(vout_normal - 1.2)
echo "boost_eco_v = $&boost_eco"
echo "boost_normal_v = $&boost_normal"
echo "vout_eco_v = $&vout_eco"
echo "vout_normal_v = $&vout_normal"
if boost_eco < boost_limit
  if eco_offset < 0.05
    echo "iq_eco_ua = $&iq_eco"
  else
    echo "VOUT off its level in eco, no iq_eco figure"
  end
else
  echo "boost high in eco, no iq_eco figure"
end
if boost_normal < boost_limit
  if normal_offset < 0.05
    echo "iq_normal_ua = $&iq_normal"
  else
    echo "VOUT off its level in normal, no iq_normal figure"
  end
else
  echo "boost high in normal, no iq_normal figure"
end
.endc
.end
