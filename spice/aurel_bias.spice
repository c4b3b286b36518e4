* aurel_bias: PTAT beta-multiplier reference, start-up, bias lines, range switch

.subckt aurel_bias VIN VSS EN RANGE boost VREF vbp vcp vcn vbn normal strong bias_ok

* enable buffer
Xen1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen1p en_b EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen2n en_i en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen2p en_i en_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* core PMOS mirror
* Low Vt on every vp mirror, so the core keeps its current down to about 1.0 V and the supply
* monitor, which takes its load from vp, reads correctly below its threshold.
Xm3 vn vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit PMOS, Iu at 1x
Xm4 vp vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit PMOS, diode

* core NMOS pair, K = 8
Xm1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W/L 2 keeps 100 nA in weak inversion
Xm2a vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight copies of Xm1, n UT ln 8 across Rc
Xm2b vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2c vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2d vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2e vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2f vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2g vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2h vp vn nr VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc1 nr nrc VSS sky130_fd_pr__res_high_po w=0.35 l=390  $ unit segment, about 380k
Xrc2 nrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=390  $ two units set Iu = 100 nA

* core off while EN is low
Xoffp vp en_i VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffn vn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run detector
* A strong-inversion pull-up against two core units: det stays high whenever the core
* carries less than half the pull-up current, whatever EN and VIN did before.
Xdeton det en_i VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu1 pu1 en_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ eight in series: 20 nA at ss_cold, 100 nA at ff_hot
Xpu2 pu2 en_b pu1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu3 pu3 en_b pu2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu4 pu4 en_b pu3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu5 pu5 en_b pu4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu6 pu6 en_b pu5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu7 pu7 en_b pu6 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu8 det en_b pu7 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeta det vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one core unit
Xdetb det vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up injector, on only while det is high
Xms vp det ms VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, a few uA at most
Xmse ms en_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias_ok
Xok1na ok1 det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xok1nb ok1 en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xok1pa ok1p det VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok1pb ok1 en_b ok1p VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok2n ok2 ok1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xok2p ok2 ok1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* supply monitor
* The VIN divider is compared with Vgs plus eight PTAT units, which stays within 50 mV from
* ss_cold to ff_hot, so VIN passes at about 1.30 V rising and falls back 40 mV lower.
Xdvs dtop en_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ divider off while EN is low
Xrdh dtop dh VSS sky130_fd_pr__res_high_po w=0.35 l=156  $ 0.4 unit, shorted while VIN is good
Xdhs dh vlow dtop VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdt1 dh dt1 VSS sky130_fd_pr__res_high_po w=0.35 l=780  $ 2 units each, 7.8 in all
Xrdt2 dt1 dt2 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdt3 dt2 dt3 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdt4 dt3 tap VSS sky130_fd_pr__res_high_po w=0.35 l=702  $ 1.8 units, sets 1.30 V
Xrdb1 tap db1 VSS sky130_fd_pr__res_high_po w=0.35 l=780  $ 16 units below the tap
Xrdb2 db1 db2 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdb3 db2 db3 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdb4 db3 db4 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdb5 db4 db5 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdb6 db5 db6 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdb7 db6 db7 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrdb8 db7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xvc vm tap vms VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ core unit geometry
Xrvs1 vms vr1 VSS sky130_fd_pr__res_high_po w=0.35 l=780  $ eight units of PTAT drop, 0.34 V
Xrvs2 vr1 vr2 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrvs3 vr2 vr3 VSS sky130_fd_pr__res_high_po w=0.35 l=780
Xrvs4 vr3 vsw VSS sky130_fd_pr__res_high_po w=0.35 l=780
* Both comparators are held at fail while the core is off, since their loads come from it.
Xvsw vsw ok1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvl vm vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit from the core, not range-switched
Xvoff vm ok1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvi1n vhi vm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, vm moves slowly on a ramp
Xvi1p vhi vm VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvi2n vlow vhi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvi2p vlow vhi VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference monitor, low while VREF is below about 0.5 V
Xrc rm VREF rms VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low Vt, so the level stays below 0.55 V at ss_cold
Xrrs rms rsw VSS sky130_fd_pr__res_high_po w=0.35 l=780  $ two units of PTAT drop
Xrsw rsw ok1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrl rm vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit from the core, not range-switched
Xroff rm ok1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrfi1n rhi rm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrfi1p rhi rm VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrfi2n rlow rhi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrfi2p rlow rhi VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* core running, VIN and VREF good
Xga1 ga1 ok2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xga2 ga2 vlow ga1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xga3 okg rlow ga2 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgb1 okg ok2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb2 okg vlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb3 okg rlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin okg_b okg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgip okg_b okg VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias_ok waits for the bias lines: they overshoot as the core starts, and the amplifier and
* driver must not wake into that. okr rises through one unit source on vbp into 0.5 pF, so
* it also waits for vbp and its line capacitor (23 us at tt and 45 us at ss_cold in eco). It falls
* at once, so bias_ok still drops with EN, VIN or VREF.
Xokrn okr okg_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xokrp okr okg_b okrs VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xokrs okrs vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit source, Iu
Xcok okr VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF
Xokbn okr_b okr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xokbp okr_b okr VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok3n bias_ok okr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xok3p bias_ok okr_b VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* range select, gated by bias_ok
* strong is high while the core runs at five units (RANGE or boost)
Xrb1na rbn RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb1nb rbn boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb1pa rbp RANGE VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb1pb rbn boost rbp VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnr1na strong rbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr1nb strong ok2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr1pa nrp rbn VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnr1pb strong ok2 nrp VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnr2n strong_b strong VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr2p strong_b strong VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* normal output, RANGE alone
* boost scales the currents but leaves the bleeder, Rx and the clamp in eco: switching the
* 10 uA bleeder off at the end of boost is a load release that the eco loop cannot follow.
Xri1n range_b RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xri1p range_b RANGE VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xno1na nro range_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno1nb nro ok2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno1pa nrop range_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xno1pb nro ok2 nrop VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xno2n nro_b nro VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno2p nro_b nro VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* normal moves over about a microsecond, because a sharp edge on the Rx switch's gate put
* 45 mV on X through Cx. l=16, since an nfet at l=20 fails its operating point at ss_cold.
Xno3n normal nro_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno3p normal nro_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcno normal VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF

* bias lines, eco and normal levels held apart
* vbn, vcn and vbp each switch between two diodes that stay biased in both ranges, one at
* the eco density and one at five times it, so a line takes its new level within 50 ns of
* strong, as the amplifier's legs do. Lines that moved through their own diode took 1 to 2 us,
* and the amplifier's cascodes and tail lagged its legs (range_change, 130 mV at tt).
* The normal diodes are five units in series on one unit of current, the density of five
* units in one diode for a fifth of the current. A unit sink on vbn carries 5.4 times its
* eco current at tt this way (biasstart), where the switched legs gave 4.8.

* vbn levels
Xbne vbn_e vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1x of Xm3
Xbnde vbn_e vbn_e VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of the unit sink
Xbnn vbn_n vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1x of Xm3
Xbndn1 vbn_n vbn_n bnn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ five unit sinks in series
Xbndn2 bnn1 vbn_n bnn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbndn3 bnn2 vbn_n bnn3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbndn4 bnn3 vbn_n bnn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbndn5 bnn4 vbn_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbneoff vbn_e en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbnnoff vbn_n en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcn levels
* Each replica cascode sits on Rcn, three times the core resistor, so its source rests at
* three times the core PTAT drop (0.21 V, 0.15 V at ss_cold) in both ranges.
Xcne vcn_e vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1x of Xm3
Xcnde vcn_e vcn_e scn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of the unit cascode
Xrcn1 scn scn1 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcn2 scn1 scn2 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcn3 scn2 scn3 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcn4 scn3 scn4 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcn5 scn4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xcnn vcn_n vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1x of Xm3
Xcndn1 vcn_n vcn_n cnn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ five unit cascodes in series
Xcndn2 cnn1 vcn_n cnn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcndn3 cnn2 vcn_n cnn3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcndn4 cnn3 vcn_n cnn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcndn5 cnn4 vcn_n scnn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrcnn1 scnn scnn1 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcnn2 scnn1 scnn2 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcnn3 scnn2 scnn3 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcnn4 scnn3 scnn4 VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xrcnn5 scnn4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=468
Xcneoff vcn_e en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcnnoff vcn_n en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbp levels
Xbpe vbp_e vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1x of Xm1
Xbpde vbp_e vbp_e VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica of the unit source
Xbpn vbp_n vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1x of Xm1
Xbpdn1 bpn1 vbp_n VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ five unit sources in series
Xbpdn2 bpn2 vbp_n bpn1 VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpdn3 bpn3 vbp_n bpn2 VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpdn4 bpn4 vbp_n bpn3 VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpdn5 vbp_n vbp_n bpn4 VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpeoff vbp_e en_i VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbpnoff vbp_n en_i VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up help for the normal levels
* While boost holds strong, four more units join each normal level and all but one device of
* its stack (and of Rcn) are shorted, so the lines carry five units through one diode as they
* did before the levels were split. One unit alone charged a normal level from the rail in
* 40 us at ss_cold and held the start-up back by 25 us. Ending the help at okr instead left
* the levels to settle on one unit after the core's first surge, and vcn woke the amplifier
* 110 mV high (startup, ff_hot, 656 mV of overshoot).
Xhlpn1 help_b strong hlpn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhlpn2 hlpn boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhlpp1 help_b strong VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhlpp2 help_b boost VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhlin help help_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhlip help help_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbn4a bn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four copies of Xbnn
Xbn4b bn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn4c bn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn4d bn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbn4sw vbn_n help bn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn4swp vbn_n help_b bn4 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbnsh bnn1 help VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kOhm, stack down to one device
Xcn4a cn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four copies of Xcnn
Xcn4b cn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcn4c cn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcn4d cn4 vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcn4sw vcn_n help cn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcn4swp vcn_n help_b cn4 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcnsh cnn1 help scnn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack down to one device
Xcnshr scnn1 help VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Rcn down to a fifth, a few kOhm against 470k
Xbp4a bp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four copies of Xbpn
Xbp4b bp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp4c bp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp4d bp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp4sw vbp_n help bp4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbpsh bpn4 help_b VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stack down to one device

* line switches
* Low-Vt full gates: at ss_cold and 1.45 V both halves of a standard gate were off with the
* line at 0.64 V, and vbn took 10 us to follow. No DC flows, so they stay small.
Xsbne vbn strong_b vbn_e VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbnep vbn strong vbn_e VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbnn vbn strong vbn_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbnnp vbn strong_b vbn_n VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscne vcn strong_b vcn_e VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscnep vcn strong vcn_e VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscnn vcn strong vcn_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscnnp vcn strong_b vcn_n VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbpe vbp strong_b vbp_e VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbpep vbp strong vbp_e VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbpn vbp strong vbp_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbpnp vbp strong_b vbp_n VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp branch
* Same scheme from VIN. Rcp is 3.2 times the core resistor because the PMOS replica source
* otherwise sat 0.14 V below VIN at ss_cold.
Xcp1 vcp vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1x of Xm1
Xcp4a cp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four copies of Xcp1, normal only
Xcp4b cp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp4c cp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp4d cp4 vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp4sw vcp strong cp4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg switch, on in normal
Xcpd vcp vcp scp VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica of the unit cascode
Xrcp1 scp scp1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
Xrcp2 scp1 scp2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
Xrcp3 scp2 scp3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
Xrcp4 scp3 scp4 VSS sky130_fd_pr__res_high_po w=0.35 l=500
Xrcp5 scp4 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=500
Xcpsw scp1 strong_b VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few kOhm against 500k
Xcpoff vcp en_i VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level capacitors
* A line's own gate load shares its charge with the level it joins, so each level carries
* about 2 pF, ten times the amplifier's load on vbp and vcn, to land the line within a tenth
* of its step. The rest settles through the diode in under a microsecond.
Xclbne vbn_e VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xclbnn vbn_n VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xclcne vcn_e VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xclcnn vcn_n VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xclbpe VIN vbp_e sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xclbpn VIN vbp_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vcp keeps legs switched at their drains, and about 2 pF takes their charge.
Xclcp VIN vcp sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire estimates
Cw_vp vp VSS 5f
Cw_vn vn VSS 5f
Cw_vbn vbn VSS 3f
Cw_vcn vcn VSS 3f
Cw_vbp vbp VSS 3f
Cw_bn4 bn4 VSS 2f
Cw_cn4 cn4 VSS 2f
Cw_bp4 bp4 VSS 2f
Cw_cp4 cp4 VSS 2f
Cw_det det VSS 2f
Cw_okrs okrs VSS 1f
Cw_okr_b okr_b VSS 1f
Cw_range_b range_b VSS 2f
Cw_nro nro VSS 2f
Cw_nr nr VSS 3f
Cw_scn scn VSS 3f
Cw_scnn scnn VSS 3f
Cw_scp scp VSS 3f

.ends aurel_bias
