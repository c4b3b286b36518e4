* AUREL driver, pass device, release clamp and bleeder
.subckt aurel_drv VIN VSS EN normal X G VOUT vbn FB VREF

* pass device, N = 25 copies of the diode
* l=0.16, 725 um: 4.5 mA at 0.2 V drop with G at 0.3 V at ss_cold
* l=0.15 would leak 1.5 uA at ff_hot with 0.75 V across it; l=0.16 leaks 0.4 uA
XMP01 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP02 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP03 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP04 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP05 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP06 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP07 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP08 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP09 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP10 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP11 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP12 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP13 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP14 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP15 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP16 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP17 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP18 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP19 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP20 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP21 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP22 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP23 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP24 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMP25 VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58

* mirror diode and driver
XMD G G VIN VIN sky130_fd_pr__pfet_01v8 w=29 l=0.16 ad=8.41 as=8.41 pd=58.58 ps=58.58
* enable switch, wide so it costs no headroom with G at 0.3 V
XMEN G EN nd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3 mA needs X = 0.93 V at ss_cold: the mirror ratio falls to about 20 there, since the diode sits at the larger Vds
XMDRV nd X VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* G to VIN while EN is low
XMOFF G EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bleeder, 10 uA while normal is high
* 15 units, not 20: the drain sits 0.5 V above the bias diode and each unit carries 1.4 Iu there
XMBS VOUT normal bl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBL bl vbn VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* release clamp bias: 8 nA in eco from two l=16 in series, since no model bin goes past l=20
XMR1 pb vbn rr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 rr vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=4 mirrors, weak inversion
XMPR pb pb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Slows the bias mirror by tens of us, so a 5x bias step at the end of boost moves the threshold
* and the sense diode together instead of firing the clamp.
XCPB1 VIN pb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPB2 VIN pb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMPB s pb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* threshold source, twice the sense bias
XMPT1 u pb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT2 u pb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VOUT slope sense
* Cs carries the sense bias at about 8 mV/us of VOUT slope, so the clamp fires above that.
* The bias is five times larger while normal is high, and so is Cs.
XCS s VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN1 sn VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN2 sn VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN3 sn VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN4 sn VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* minimum switches
XMCS sn normal s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense diode and comparator input, matched to the bias mirror
XMS1 s s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 u s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* u high while EN is low
XMUEN u EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up blanking: VOUT rises at up to 45 mV/us while the loop starts, which would fire the clamp
* and slow the ramp to its threshold, so the clamp is held off for 85 to 95 us after EN rises
XMAP a EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.1 Iu into 5.5 pF; at l=20 the model fails to converge at ss_cold
XMAN a vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCA1 a VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA2 a VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA3 a VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* long devices limit the current while a passes mid-rail
XMAIP arm a VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAIN arm a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUA u arm VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level qualifier
* The slope alone cannot tell a release from the recovery after VOUT has collapsed, so u is
* also held high while FB is below VREF. Low-Vt pair, since its tail sits under 0.6 V.
XMQT qt vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit sink
XMQ1 qd FB qt VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 above VREF qt VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQD qd qd VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQM above qd VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUB u above VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level trigger
* The eco release at ff_hot raised VOUT at about 10 mV/us, too slowly for the slope sense, and
* VOUT kept rising for 10 us after the load had gone. A second pair, its FB device a quarter of
* the VREF device, turns over once FB is about 45 mV above VREF and pulls u low at any slope.
* It waits for arm, so start-up keeps its blanking.
XMVT vt vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit sink
XMV1 vd FB vt VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of XMV2: nUT ln 4 of offset
XMV2 over VREF vt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four units, so the pair trips with FB 45 mV high
XMVD vd vd VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long load mirror, as XMQD, for one unit
XMVM over vd VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUO u over uo VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, u carries only XMUB's small pull-up
XMUG uo arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, gates the trigger until arm

* trigger inverter, l=0.5 keeps its load on u small and its crossover current low
XMIP t u VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN t u VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* G pull-up, w=1 set on drv_release
XMPU G u VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X pull-down into a driver replica
* A current sink pulled X far below its no-load level, and the eco loop then took 25 us to
* bring it back while the divider discharged VOUT by 250 mV. Three copies of the driver as a
* diode pull hard while X is high and let go near the no-load level (0.36 V at tt).
XMXS X t xd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXD1 xd xd VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMXD2 xd xd VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMXD3 xd xd VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire estimates
Cw_nd nd VSS 5f
Cw_s s VSS 3f
Cw_u u VSS 3f
Cw_above above VSS 2f
Cw_over over VSS 2f
.ends aurel_drv
