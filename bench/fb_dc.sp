* aurel_fb: divider operating point and the values of Cc, Cx, Rx and Cout
VOUTS vout 0 dc 1.2 ac 0
VCMP cmp 0 dc 0.4 ac 0
VXS x 0 dc 0.5 ac 0
VNS normal 0 0
VDDS vdd 0 {vdd}
XFB vout fb cmp x normal 0 aurel_fb

* res_xhigh_po can run away during the first Newton steps; start the divider near its solution
.nodeset v(fb)=0.6 v(xfb.r1_1)=1.14 v(xfb.r1_2)=1.08 v(xfb.r1_3)=1.02 v(xfb.r1_4)=0.96
+ v(xfb.r1_5)=0.90 v(xfb.r1_6)=0.84 v(xfb.r1_7)=0.78 v(xfb.r1_8)=0.72 v(xfb.r1_9)=0.66 v(xfb.r2_1)=0.54
+ v(xfb.r2_2)=0.48 v(xfb.r2_3)=0.42 v(xfb.r2_4)=0.36 v(xfb.r2_5)=0.30 v(xfb.r2_6)=0.24 v(xfb.r2_7)=0.18 v(xfb.r2_8)=0.12 v(xfb.r2_9)=0.06

.control
set num_threads=1
save v(fb) i(vouts) i(vcmp) i(vxs) v(vout) v(vdd)
op
let fb_err = (v(fb) - v(vout)/2)*1e3
let idiv = -i(vouts)*1e6
echo "fb_error_mv = $&fb_err"
echo "divider_ua = $&idiv"
let vdd_v = v(vdd)
set hi = $&vdd_v

* Cout and Cc seen from VOUT, CMP held
alter vouts ac = 1
ac lin 1 1meg 1meg
let cout_pf = imag(-i(vouts))/(2*pi*1e6)*1e12 - imag(i(vcmp))/(2*pi*1e6)*1e12
let cc_pf = imag(i(vcmp))/(2*pi*1e6)*1e12
echo "cout_pf = $&cout_pf"
echo "cc_pf = $&cc_pf"

* Cx at 1 kHz, Rx as the real part of the X impedance at 1 MHz
alter vouts ac = 0
alter vxs ac = 1
ac lin 1 1k 1k
let cx_pf = imag(-i(vxs))/(2*pi*1e3)*1e12
echo "cx_pf = $&cx_pf"
ac lin 1 1meg 1meg
let rx_eco = real(1/(-i(vxs)))/1e3
echo "rx_eco_kohm = $&rx_eco"
alter vns dc = $hi
ac lin 1 1meg 1meg
let rx_nrm = real(1/(-i(vxs)))/1e3
echo "rx_normal_kohm = $&rx_nrm"
.endc
.end
