* aurel_drv with aurel_fb: dropout, X for each load, G2, leakage and supply current
VIN vin 0 {vdd}

* NMOS unit bias as aurel_bias makes it, fed apart from VIN
VBIAS vbias 0 {vdd}
IU vbias vbn 100n
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic inputs through 1 kOhm
VENS en_src 0 {vdd}
REN en_src en 1k
VNS normal_src 0 0
RNORMAL normal_src normal 1k

* X from a stiff source: the dc sweeps need no amplifier
VX x_src 0 0.5
RX x_src x 10k

VREFD vref 0 0.6
XDRV vin 0 en normal x g vo_drv vbn fb vref aurel_drv
* ammeter on the drv output port: pass current less bleeder
VAM vo_drv vout 0
XFB vout fb cmp x normal 0 aurel_fb
VCMP cmp 0 0.4
ILOAD vout 0 0
* ac probe for the capacitance on G
IGAC 0 g dc 0 ac 1

* dc fixture: holds VOUT at 1.2 V while RHOLD is small, open for the dropout runs
VHOLD hold 0 1.2
RHOLD hold vout 1m

* res_xhigh_po can run away during the first Newton steps; start the divider near its solution
.nodeset v(vout)=1.2 v(fb)=0.6 v(xfb.r1_1)=1.14 v(xfb.r1_2)=1.08 v(xfb.r1_3)=1.02 v(xfb.r1_4)=0.96
+ v(xfb.r1_5)=0.90 v(xfb.r1_6)=0.84 v(xfb.r1_7)=0.78 v(xfb.r1_8)=0.72 v(xfb.r1_9)=0.66 v(xfb.r2_1)=0.54
+ v(xfb.r2_2)=0.48 v(xfb.r2_3)=0.42 v(xfb.r2_4)=0.36 v(xfb.r2_5)=0.30 v(xfb.r2_6)=0.24 v(xfb.r2_7)=0.18 v(xfb.r2_8)=0.12 v(xfb.r2_9)=0.06

.control
set num_threads=1
option reltol=1e-5
save v(vin) v(vout) v(fb) v(g) i(vin) i(vam) i(vhold)
op
let vdd_v = v(vin)
set vddv = $&vdd_v
let fb_err = (v(fb) - 0.6)*1e3
echo "fb_error_mv = $&fb_err"

* eco: output current against X with VOUT held; load = -i(vhold)
dc vx 0.1 1.0 1m
let iout = i(vhold)
let gout = deriv(iout)
meas dc x_0 when iout=0 cross=1
meas dc x_10u when iout=10u cross=1
meas dc x_200u when iout=200u cross=1
meas dc g2_0 find gout at=$&x_0
meas dc g2_10u find gout at=$&x_10u
meas dc g2_200u find gout at=$&x_200u
meas dc g_200u find v(g) at=$&x_200u
meas dc ivin_0 find i(vin) at=$&x_0
meas dc iport_0 find i(vam) at=$&x_0
echo "x_0_v = $&x_0"
echo "x_10u_v = $&x_10u"
echo "x_200u_v = $&x_200u"
echo "g_200u_v = $&g_200u"
let g2_0_us = g2_0*1e6
let g2_10u_us = g2_10u*1e6
let g2_200u_us = g2_200u*1e6
let iq_drv_eco = (-ivin_0 - iport_0)*1e6
let iq_all_eco = -ivin_0*1e6
echo "g2_0_us = $&g2_0_us"
echo "g2_10u_us = $&g2_10u_us"
echo "g2_200u_us = $&g2_200u_us"
echo "iq_drv_eco_ua = $&iq_drv_eco"
echo "iq_with_divider_eco_ua = $&iq_all_eco"
set x0 = $&x_0

* C_G at no load, VOUT held, so the pass gate-drain capacitance counts in full
alter vx dc = $x0
ac lin 1 1meg 1meg
let yg = 1/v(g)
let cg_0 = imag(yg)/(2*pi*1e6)*1e12
echo "cg_noload_pf = $&cg_0"

* normal range
alter iu dc = 500n
alter vns dc = $vddv
dc vx 0.1 1.45 1m
let iout = i(vhold)
let gout = deriv(iout)
meas dc x_0n when iout=0 cross=1
meas dc x_3m when iout=3m cross=1
meas dc g2_3m find gout at=$&x_3m
meas dc g2_0n find gout at=$&x_0n
meas dc g_3m find v(g) at=$&x_3m
meas dc ivin_0n find i(vin) at=$&x_0n
meas dc iport_0n find i(vam) at=$&x_0n
let iq_part = (-ivin_0n - iport_0n)*1e6
let iq_all_nrm = -ivin_0n*1e6
set iqpart = $&iq_part
set iqall = $&iq_all_nrm
echo "x_0_normal_v = $&x_0n"
echo "x_3m_v = $&x_3m"
echo "g_3m_v = $&g_3m"
let g2_0n_us = g2_0n*1e6
let g2_3m_ms = g2_3m*1e3
echo "g2_0_normal_us = $&g2_0n_us"
echo "g2_3m_ms = $&g2_3m_ms"
set x3m = $&x_3m
alter vx dc = $x3m
ac lin 1 1meg 1meg
let yg = 1/v(g)
let cg_3m = imag(yg)/(2*pi*1e6)*1e12
echo "cg_3m_pf = $&cg_3m"

* bleeder alone: EN low so the pass is off
alter vens dc = 0
op
let i_bleed = -i(vam)*1e6
let iq_drv_nrm = $iqpart - i_bleed
echo "bleeder_ua = $&i_bleed"
echo "iq_drv_normal_ua = $&iq_drv_nrm"
echo "iq_with_divider_bleeder_normal_ua = $iqall"

* pass leakage, EN low, eco
alter vns dc = 0
alter iu dc = 100n
op
let leak = i(vam)*1e6
echo "pass_leak_ua = $&leak"

* dropout: 3 mA, normal, X at 1.0 V and at VIN
alter rhold = 1e12
alter vens dc = $vddv
alter vns dc = $vddv
alter iu dc = 500n
alter iload dc = 3m
alter vx dc = 1.0
op
let vout_x1 = v(vout)
let g_x1 = v(g)
echo "dropout_vout_x1v0_v = $&vout_x1"
echo "dropout_g_x1v0_v = $&g_x1"
alter vx dc = $vddv
op
let vout_x2 = v(vout)
let g_x2 = v(g)
echo "dropout_vout_xvin_v = $&vout_x2"
echo "dropout_g_xvin_v = $&g_x2"
.endc
.end
