* aurel_drv with aurel_fb: load release with a slow amplifier at X
VIN vin 0 {vdd}

* NMOS unit bias as aurel_bias makes it
VBIAS vbias 0 {vdd}
IU vbias vbn 100n
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

VENS en_src 0 PWL(0 {vdd} 1 {vdd})
REN en_src en 1k
VNS normal_src 0 0
RNORMAL normal_src normal 1k

* slow amplifier: a step to the no-load X through REA into Cx gives the initial X slope
* (10 mV/us eco, 20 mV/us normal); levels come from the control block
VEA ea 0 PWL(0 0.6 20u 0.6 20.01u 0.4)
REA ea x 600k

VREFD vref 0 0.6
XDRV vin 0 en normal x g vout vbn fb vref aurel_drv
XFB vout fb cmp x normal 0 aurel_fb
VCMP cmp 0 0.4
ILOAD vout 0 PWL(0 200u 20u 200u 30u 0)

* dc fixture: holds VOUT at 1.2 V while finding X, opened for the transients
VHOLD hold 0 1.2
RHOLD hold vout 1m

* res_xhigh_po can run away during the first Newton steps; start the divider near its solution
.nodeset v(vout)=1.2 v(fb)=0.6 v(xfb.r1_1)=1.14 v(xfb.r1_2)=1.08 v(xfb.r1_3)=1.02 v(xfb.r1_4)=0.96
+ v(xfb.r1_5)=0.90 v(xfb.r1_6)=0.84 v(xfb.r1_7)=0.78 v(xfb.r1_8)=0.72 v(xfb.r1_9)=0.66 v(xfb.r2_1)=0.54
+ v(xfb.r2_2)=0.48 v(xfb.r2_3)=0.42 v(xfb.r2_4)=0.36 v(xfb.r2_5)=0.30 v(xfb.r2_6)=0.24 v(xfb.r2_7)=0.18 v(xfb.r2_8)=0.12 v(xfb.r2_9)=0.06

.control
set num_threads=1
save v(xdrv.arm) v(vin) i(vhold) @c.xdrv.xcs.c1[capacitance] v(vout) v(x) v(g) v(xdrv.u)
op
let vdd_v = v(vin)
set vddv = $&vdd_v
let half = vdd_v/2
set halfv = $&half
let cs_v = @c.xdrv.xcs.c1[capacitance]
set cs = $&cs_v

* start-up blanking: EN rises at 5 us with the normal-range bias
alter iu dc = 500n
alter @vens[pwl] = [ 0 0 5u 0 5.1u $vddv ]
tran 100n 300u 0 1u
meas tran t_arm when v(xdrv.arm)=$halfv cross=1
let blank_us = (t_arm - 5u)*1e6
echo "clamp_blanking_us = $&blank_us"
alter iu dc = 100n
alter @vens[pwl] = [ 0 $vddv 1 $vddv ]

* eco: X at 200 uA and at no load, VOUT held; the load source sits at 200 uA here
dc vea 0.1 1.0 1m
let iout = i(vhold)
meas dc x_hi when iout=0 cross=1
meas dc x_lo when iout=-200u cross=1
let rea_v = (x_hi - x_lo)/(10e3*40e-12)
set xhi = $&x_hi
set xlo = $&x_lo
set rea = $&rea_v

* eco release, X falling at 10 mV/us, clamp working
alter rhold = 1e12
alter rea = $rea
alter @vea[pwl] = [ 0 $xhi 20u $xhi 20.01u $xlo ]
tran 20n 120u 0 100n
meas tran v0 find v(vout) at=19u
meas tran vpk max v(vout) from=20u to=120u
meas tran vend find v(vout) at=120u
let rise_eco = (vpk - v0)*1e3
let end_eco = (vend - v0)*1e3
echo "release_eco_rise_mv = $&rise_eco"
echo "release_eco_at_120us_mv = $&end_eco"

* eco release, clamp disabled by emptying its sense capacitors
alter @c.xdrv.xcs.c1[capacitance] = 1e-18
tran 20n 120u 0 100n
meas tran v0 find v(vout) at=19u
meas tran vpk max v(vout) from=20u to=120u
let rise_eco_off = (vpk - v0)*1e3
echo "release_eco_rise_noclamp_mv = $&rise_eco_off"

* normal: 3 mA to none, X falling at 20 mV/us
alter @c.xdrv.xcs.c1[capacitance] = $cs
alter rhold = 1m
alter iu dc = 500n
alter vns dc = $vddv
alter @iload[pwl] = [ 0 3m 20u 3m 30u 0 ]
dc vea 0.1 1.45 1m
let iout = i(vhold)
meas dc x_hi when iout=0 cross=1
meas dc x_lo when iout=-3m cross=1
let rea_v = (x_hi - x_lo)/(20e3*40e-12)
set xhi = $&x_hi
set xlo = $&x_lo
set rea = $&rea_v
alter rhold = 1e12
alter rea = $rea
alter @vea[pwl] = [ 0 $xhi 20u $xhi 20.01u $xlo ]
tran 20n 120u 0 100n
meas tran v0 find v(vout) at=19u
meas tran vpk max v(vout) from=20u to=120u
meas tran vend find v(vout) at=120u
let rise_nrm = (vpk - v0)*1e3
let end_nrm = (vend - v0)*1e3
echo "release_normal_rise_mv = $&rise_nrm"
echo "release_normal_at_120us_mv = $&end_nrm"

alter @c.xdrv.xcs.c1[capacitance] = 1e-18
alter @c.xdrv.xcsn1.c1[capacitance] = 1e-18
alter @c.xdrv.xcsn2.c1[capacitance] = 1e-18
alter @c.xdrv.xcsn3.c1[capacitance] = 1e-18
alter @c.xdrv.xcsn4.c1[capacitance] = 1e-18
tran 20n 120u 0 100n
meas tran v0 find v(vout) at=19u
meas tran vpk max v(vout) from=20u to=120u
let rise_nrm_off = (vpk - v0)*1e3
echo "release_normal_rise_noclamp_mv = $&rise_nrm_off"
.endc
.end
