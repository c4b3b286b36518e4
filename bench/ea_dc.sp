aurel_ea DC: gain, held offset, swing, supply current, CMP resistance
.param iu=100n vshift_n=0.2 vshift_p=0.25

VIN vin 0 {vdd}
Vsupply vin vin_ea 0

* bench bias, unit diodes of the contract's sizes
Ibn vin vbn {iu}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp vbp 0 {iu}
XBP vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icn vin vcn_diode {iu}
XCN vcn_diode vcn_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcn vcn vcn_diode {vshift_n}
Icp vcp_diode 0 {iu}
XCP vcp_diode vcp_diode vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcp vcp_diode vcp {vshift_p}

* enable and held clock phases through 1 kOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Vp1 p1_src 0 {vdd}
Rp1 p1_src p1 1k
Vp1b p1b_src 0 0
Rp1b p1b_src p1b 1k
Vp2 p2_src 0 0
Rp2 p2_src p2 1k
Vp2b p2b_src 0 {vdd}
Rp2b p2b_src p2b 1k

* reference and feedback, divider impedance on FB
Vref vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p
Vdiff fb_src vref_src 0
Rfb fb_src fb 250k
Cfb fb 0 15f

* X load: driver gate, Cx with Rx
XDRV vin x 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCX1 x cx_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCX2 x cx_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRX cx_mid 0 0 sky130_fd_pr__res_high_po w=1 l=100
Cw_x x 0 20f

* CMP load: Cc to a quiet stand-in for VOUT
Vout vout 0 1.2
XCC cmp vout sky130_fd_pr__cap_mim_m3_1 w=87 l=87
Cw_cmp cmp 0 15f
Iprobe 0 cmp dc 0 ac 1

* eco legs
Vstrong strong 0 0

XEA vin_ea 0 en vref fb x cmp p1 p1b p2 p2b vbp vcp vcn vbn strong aurel_ea

.control
set num_threads=1
save p1 x cmp fb vref vin vsupply#branch xea.tail xea.mgate xea.fold_a xea.fold_b xea.cas_x xea.pcas_x xea.pcas_d

op
let vin_level = v(vin)
set vin_level = $&vin_level
foreach held 0 1
  set phase = a
  if $held = 1
    set phase = b
    alter vp1 dc = 0
    alter vp1b dc = $vin_level
    alter vp2 dc = $vin_level
    alter vp2b dc = 0
  end

  * coarse sweep: swing
  dc vdiff -0.05 0.05 0.0005
  let xlow = minimum(v(x))
  let xhigh = maximum(v(x))
  echo "ea_x_low_$phase = $&xlow"
  echo "ea_x_high_$phase = $&xhigh"
  meas dc vcross find v-sweep when v(x)=0.45
  let lo = vcross - 0.002
  let hi = vcross + 0.002
  set lo = $&lo
  set hi = $&hi

  * fine sweep: offset and gain
  dc vdiff $lo $hi 1e-5
  let dx = deriv(v(x))
  meas dc offset find v-sweep when v(x)=0.45
  meas dc gain find dx when v(x)=0.45
  let gain_db = 20*log10(abs(gain))
  let offset_mv = offset*1000
  echo "ea_offset_mv_$phase = $&offset_mv"
  echo "ea_gain_db_$phase = $&gain_db"
  echo "ea_gain_fb_to_x_$phase = $&gain"
  let agood = abs(dx) gt 0.1*abs(gain)
  let xgood = v(x)*agood + 0.45*(1 - agood)
  let xg_lo = minimum(xgood)
  let xg_hi = maximum(xgood)
  echo "ea_x_gain_lo_$phase = $&xg_lo"
  echo "ea_x_gain_hi_$phase = $&xg_hi"
  set offset = $&offset

  * operating point at X = 0.45 V
  alter vdiff dc = $offset
  op
  echo "ea_p1_level_$phase = $&v(p1)"
  let isup = abs(i(vsupply))*1e6
  echo "ea_supply_ua_$phase = $&isup"
  let vtail = v(vin) - v(xea.tail)
  echo "ea_tail_vsd_$phase = $&vtail"
  echo "ea_mgate_$phase = $&v(xea.mgate)"
  echo "ea_cmp_$phase = $&v(cmp)"
  echo "ea_cas_x_$phase = $&v(xea.cas_x)"
  let pcx = v(vin) - v(xea.pcas_x)
  echo "ea_pcas_x_vsd_$phase = $&pcx"
  let pcd = v(vin) - v(xea.pcas_d)
  echo "ea_pcas_d_vsd_$phase = $&pcd"
  echo "ea_fold_a_$phase = $&v(xea.fold_a)"
  echo "ea_fold_b_$phase = $&v(xea.fold_b)"

  * CMP resistance at 100 Hz
  ac lin 1 100 100
  let rcmp = abs(v(cmp))/1000
  echo "ea_cmp_kohm_$phase = $&rcmp"

  * local loop sign: current into CMP must pull X down
  ac lin 1 0.1 0.1
  let x_per_icmp = real(v(x))/1e9
  echo "ea_x_per_cmp_current_gohm_$phase = $&x_per_icmp"

  alter vdiff dc = 0
end
.endc
.end
