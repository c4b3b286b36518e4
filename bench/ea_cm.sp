aurel_ea input common-mode headroom, meant for ss_cold at 1.45 V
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
save @m.xea.xmt1.msky130_fd_pr__pfet_01v8[id] vin xea.tail
op
let vin_level = v(vin)
set vin_level = $&vin_level

* tail current within 10 percent of its value at 0.6 V
let vcm_top = $vin_level - 0.1
set vcm_top = $&vcm_top
dc vref 0.3 $vcm_top 0.005
let itail = abs(@m.xea.xmt1.msky130_fd_pr__pfet_01v8[id])
meas dc itail_ref find itail at=0.6
let itail_rel = itail/itail_ref
meas dc cm_max find v-sweep when itail_rel=0.9 cross=last
echo "ea_cm_max = $&cm_max"
let vsd = v(vin) - v(xea.tail)
meas dc tail_vsd find vsd at=0.6
echo "ea_tail_vsd_at_vref = $&tail_vsd"
.endc
.end
