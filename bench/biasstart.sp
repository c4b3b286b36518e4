biasstart: aurel_bias start-up on an EN step, from a dead core, on a 1 ms supply ramp, and its monitors

* Instance a runs from a steady supply and gets an EN step, then RANGE high.
* Instance b gets a 0 to vdd ramp over 1 ms with EN tied to its own supply.
* Instance c starts with EN high, VIN steady and the core and its detector held off.
* Instance d moves VIN and then VREF slowly through the monitor thresholds.
* The reference current is read as the drop across the core resistor (xa.nr), so
* both figures are ratios and the resistor's corner cancels.

.param tramp=1m

* supplies
Vdd vin 0 {vdd}
Vmeas vin vin_a 0
Vramp vin_b 0 pwl(0 0 {tramp} {vdd})
Vmeas_b vin_b vin_bb 0

* control pins through 1k, 100 ns edges
Ven en_src 0 pwl(0 0 5u 0 5.1u {vdd})
Ren en_src en_a 1k
Vrange range_src 0 pwl(0 0 200u 0 200.1u {vdd})
Rrange range_src range_a 1k
Rboost_a boost_a 0 1k
Ren_b vin_b en_b 1k
Rrange_b range_b 0 1k
Rboost_b boost_b 0 1k

Vref vref 0 0.6
Xa vin_a 0 en_a range_a boost_a vref vbp_a vcp_a vcn_a vbn_a normal_a strong_a ok_a aurel_bias
Xb vin_bb 0 en_b range_b boost_b vref vbp_b vcp_b vcn_b vbn_b normal_b strong_b ok_b aurel_bias

* dead core with EN and VIN steady, as an operating point can leave it
Ren_c vin en_c 1k
Xc vin 0 en_c 0 0 vref vbp_c vcp_c vcn_c vbn_c normal_c strong_c ok_c aurel_bias
.ic v(xc.vn)=0 v(xc.nr)=0 v(xc.vp)={vdd} v(xc.det)=0

* monitor thresholds: VIN up to 1.65 V, down to 1.0 V and back, then VREF down to 0.3 V and back
Vin_d vin_d 0 pwl(0 0 300u 1.65 350u 1.65 650u 1.0 700u 1.65)
Ren_d vin_d en_d 1k
Vref_d vref_d 0 pwl(0 0.6 750u 0.6 950u 0.3 1.1m 0.6)
Xd vin_d 0 en_d 0 0 vref_d vbp_d vcp_d vcn_d vbn_d normal_d strong_d ok_d aurel_bias

* gate loads as in the regulator
* Amplifier tail (2 units of vbp), two folding branches each with a 4-unit sink,
* 3 units of NMOS cascode and 3 units of PMOS cascode over a diode mirror,
* and the 20-unit bleeder, taken as always connected.
Xta_tail t_a vbp_a vin 0 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xta_tl t_a t_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa_bleed vin vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xa_s1 fa1 vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa_cn1 xa1 vcn_a fa1 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa_cp1 xa1 vcp_a ma1 vin sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_m1 ma1 ga1 vin vin sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_s2 fa2 vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa_cn2 ga1 vcn_a fa2 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xa_cp2 ga1 vcp_a ma2 vin sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_m2 ma2 ga1 vin vin sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa_unit iu_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vunit vin iu_a 0

Xtb_tail t_b vbp_b vin_b 0 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtb_tl t_b t_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_bleed vin_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xb_s1 fb1 vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_cn1 xb1 vcn_b fb1 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb_cp1 xb1 vcp_b mb1 vin_b sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xb_m1 mb1 gb1 vin_b vin_b sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xb_s2 fb2 vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb_cn2 gb1 vcn_b fb2 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb_cp2 gb1 vcp_b mb2 vin_b sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xb_m2 mb2 gb1 vin_b vin_b sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* logic loads on the flags
Xla_ok lok_a ok_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xla_okp lok_a ok_a vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xla_nr1 lnr_a normal_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlb_ok lok_b ok_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlb_okp lok_b ok_b vin_b vin_b sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rla_nr1 vin lnr_a 1meg
Xlb_nr lnr_b normal_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rlb_nr1 vin_b lnr_b 1meg

.control
set num_threads=1
save xa.nr xb.nr xc.nr ok_a ok_b ok_c normal_a i(Vmeas) i(Vunit) xa.scn xa.scnn xa.scp vbn_a vcp_a vbp_a vcn_a vin_a
save xd.nr vin_d vref_d xd.vlow xd.rlow ok_d @m.xa.xms.msky130_fd_pr__nfet_01v8[id] xa.det
tran 20n 1.1m 0 100n

* EN step: final level is the mean from 150 to 195 us
meas tran vr_final avg v(xa.nr) from=150u to=195u
* A core that never runs reads as never settling, not as a division by nothing.
let alive = vr_final gt 0.01
let vr_ref = alive*vr_final + (1 - alive)*0.069
let err = abs(v(xa.nr)/vr_ref - 1)
let outside = (err gt 0.1) * (time lt 195u)
let t_bad = time * outside
let start_en = (vecmax(t_bad) - 5.05u) * 1e6
echo "start_en_us = $&start_en"

* dead core: final level as for instance a, time from 0
let err_c = abs(v(xc.nr)/vr_ref - 1)
let t_bad_c = time * (err_c gt 0.1) * (time lt 195u)
let start_dead = vecmax(t_bad_c) * 1e6
echo "start_dead_us = $&start_dead"
let start = max(start_en, start_dead)
echo "start_us = $&start"

* injector current once the core runs, against the unit current
meas tran inj_eco avg @m.xa.xms.msky130_fd_pr__nfet_01v8[id] from=150u to=195u
meas tran inj_nrm avg @m.xa.xms.msky130_fd_pr__nfet_01v8[id] from=350u to=395u
meas tran det_eco avg v(xa.det) from=150u to=195u

let ok_high = v(ok_a) gt 0.7
meas tran ok_share avg ok_high from=5.05u to=195u
let ok_us = (1 - ok_share) * 189.95
echo "ok_us = $&ok_us"

* supply ramp, eco, read after the ramp
meas tran vr_ramp avg v(xb.nr) from=1.05m to=1.1m
let ramp = vr_ramp / vr_ref
echo "ramp_ratio = $&ramp"
meas tran ramp_ok_v find v(ok_b) at=1.09m

* supply current and unit sink, eco then normal
meas tran idd_eco avg i(Vmeas) from=150u to=195u
meas tran idd_nrm avg i(Vmeas) from=350u to=395u
meas tran iu_eco avg i(Vunit) from=150u to=195u
meas tran iu_nrm avg i(Vunit) from=350u to=395u
let idd_eco_ua = idd_eco * 1e6
let idd_normal_ua = idd_nrm * 1e6
let iu_eco_na = iu_eco * 1e9
let iu_normal_na = iu_nrm * 1e9
echo "idd_eco_ua = $&idd_eco_ua"
echo "idd_normal_ua = $&idd_normal_ua"
echo "iu_eco_na = $&iu_eco_na"
echo "iu_normal_na = $&iu_normal_na"
let inj_pct = max(abs(inj_eco)/iu_eco, abs(inj_nrm)/iu_nrm) * 100
echo "injector_pct = $&inj_pct"

* monitor thresholds from instance d, read once its core runs; a dead core prints zeros
meas tran vr_d avg v(xd.nr) from=700u to=750u
if vr_d > 0.01
  meas tran vin_rise find v(vin_d) when v(xd.vlow)=0.8 fall=1 td=225u
  meas tran vin_fall find v(vin_d) when v(xd.vlow)=0.8 rise=1 td=350u
  meas tran vref_fall find v(vref_d) when v(xd.rlow)=0.8 rise=1 td=750u
  meas tran vref_rise find v(vref_d) when v(xd.rlow)=0.8 fall=1 td=950u
  meas tran okd_low find v(ok_d) at=940u
else
  let vin_rise = 0
  let vin_fall = 0
  let vref_fall = 0
  let vref_rise = 0
  let okd_low = 0
end
let vin_hyst_mv = (vin_rise - vin_fall) * 1e3
echo "vin_rise_v = $&vin_rise"
echo "vin_fall_v = $&vin_fall"
echo "vin_hyst_mv = $&vin_hyst_mv"
echo "vref_fall_v = $&vref_fall"
echo "vref_rise_v = $&vref_rise"
echo "ok_at_low_vref_v = $&okd_low"

* EN low: supply current and rails
meas tran idd_off avg i(Vmeas) from=1u to=4.5u
let idd_off_na = idd_off * 1e9
echo "idd_off_na = $&idd_off_na"
meas tran vbn_off find v(vbn_a) at=4.5u
meas tran vbp_off find v(vbp_a) at=4.5u

* cascode replica sources, eco then normal
meas tran vcn_src_eco avg v(xa.scn) from=150u to=195u
meas tran vcn_src_nrm avg v(xa.scnn) from=350u to=395u
meas tran scp_eco avg v(xa.scp) from=150u to=195u
meas tran scp_nrm avg v(xa.scp) from=350u to=395u
meas tran vdd_a avg v(vin_a) from=150u to=195u
let vcp_src_eco = vdd_a - scp_eco
let vcp_src_nrm = vdd_a - scp_nrm
echo "vcp_src_eco = $&vcp_src_eco"
echo "vcp_src_nrm = $&vcp_src_nrm"
.endc
.end
