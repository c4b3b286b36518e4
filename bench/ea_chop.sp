aurel_ea chopped: input offset held in each phase and chopped, with a bench servo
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

* enable, CLK through 1 kOhm with 10 ns edges
Ven en_src 0 {vdd}
Ren en_src en 1k
Vclk clk_src 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclk clk_src clk 1k
XCLK vin 0 clk en p1 p1b p2 p2b aurel_clk

* flip-flop clock pin on p2
XFFP ff_clk p2 vin vin sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=2.22 ps=2.22
XFFN ff_clk p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference
Vref vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p

* servo: FB follows X, so X settles near 0.45 V and FB - VREF is the offset
Bservo fb_src 0 V = 0.6 + V(x) - 0.45
Rfb fb_src fb 250k
Cfb fb 0 15f

* X load: driver gate, Cx with Rx
XDRV vin x 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCX1 x cx_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCX2 x cx_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRX cx_mid 0 0 sky130_fd_pr__res_high_po w=1 l=100
Cw_x x 0 20f

* CMP load: Cc to a stand-in for VOUT at twice FB
Bvout vout 0 V = 2*V(fb)
XCC cmp vout sky130_fd_pr__cap_mim_m3_1 w=87 l=87
Cw_cmp cmp 0 15f

* eco legs
Vstrong strong 0 0

XEA vin_ea 0 en vref fb x cmp p1 p1b p2 p2b vbp vcp vcn vbn strong aurel_ea

.control
set num_threads=1
save x fb vref p1 p2 vin

* held in phase A (CLK low) and in phase B (CLK high)
op
let offset_a = (v(fb) - v(vref))*1000
echo "ea_offset_held_a_mv = $&offset_a"
let vin_level = v(vin)
set vin_level = $&vin_level
alter @vclk[pulse] = [ $vin_level $vin_level 5u 10n 10n 4.99u 10u ]
op
let offset_b = (v(fb) - v(vref))*1000
echo "ea_offset_held_b_mv = $&offset_b"
echo "ea_p2_held_b = $&v(p2)"

* chopped, averaged over whole periods once settled
alter @vclk[pulse] = [ 0 $vin_level 5u 10n 10n 4.99u 10u ]
tran 20n 305u
let diff = v(fb) - v(vref)
meas tran offset_chop avg diff from=255u to=305u
meas tran x_avg avg v(x) from=255u to=305u
meas tran x_pp pp v(x) from=255u to=305u
meas tran offset_early avg diff from=205u to=255u
let offset_chop_mv = offset_chop*1000
let drift_uv = (offset_chop - offset_early)*1e6
let x_pp_mv = x_pp*1000
echo "ea_offset_chopped_mv = $&offset_chop_mv"
echo "ea_offset_chopped_drift_uv = $&drift_uv"
echo "ea_x_avg_chopped = $&x_avg"
echo "ea_x_ripple_pp_mv = $&x_pp_mv"
.endc
.end
