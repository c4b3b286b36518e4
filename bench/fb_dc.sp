* aurel_fb: divider operating point and the values of Cc, Cx, Rx and Cout
VOUTS vout 0 dc 1.2 ac 0
VCMP cmp 0 dc 0.4 ac 0
VXS x 0 dc 0.5 ac 0
VNS normal 0 0
VDDS vdd 0 {vdd}
XFB vout fb cmp x normal 0 aurel_fb

* the divider's taps get their start values from aurel_fb itself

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
