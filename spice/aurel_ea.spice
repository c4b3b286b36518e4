* aurel_ea: chopped PMOS-input folded-cascode error amplifier
.subckt aurel_ea VIN VSS EN VREF FB X CMP p1 p1b p2 p2b vbp vcp vcn vbn

* tail
XMT1 tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 unit
XMT2 tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 unit, 2 Iu in all

* input chopper CH1
* In phase A, FB drives side a and side a folds into the X cascode. FB falling adds current at
* fold_a, the X-side cascode carries less, and X rises. Phase B swaps CH1 and CH2 together, so the sign holds.
XS1A gate_a p1 FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, gate node only
XS1B gate_b p1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1C gate_b p2 FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1D gate_a p2 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, wells on the common source
* Low-Vt because at ss_cold and 1.45 V a standard pair leaves the tail no room.
* Two halves a side for an ABBA layout.
XMA1 fold_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at 0.1 uA
XMA2 fold_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 fold_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 fold_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sinks, unit copies so the ratio to the bias diode holds
XMSA1 fold_a vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 units, 0.4 uA
XMSA2 fold_a vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA3 fold_a vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA4 fold_a vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB1 fold_b vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 units, 0.4 uA
XMSB2 fold_b vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3 fold_b vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB4 fold_b vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding chopper CH2
XS2A fold_a p1 cas_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.3 uA at 0.2 V, few kOhm
XS2B fold_b p1 CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2C fold_a p2 CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2D fold_b p2 cas_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascodes, CMP on the diode side
XMCX X vcn cas_x VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA
XMCD mgate vcn CMP VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA

* PMOS cascodes
XMPX X vcp pcas_x VIN sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA
XMPD mgate vcp pcas_d VIN sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA

* mirror chopper CH3
XS3A mir_a p1b pcas_d VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.3 uA near VIN, fully on
XS3B mir_b p1b pcas_x VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3C mir_a p2b pcas_x VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3D mir_b p2b pcas_d VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror
* Low-Vt so that mgate stays well above CMP at ss_cold and 1.45 V.
XMMA mir_a mgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.3 uA in weak inversion
XMMB mir_b mgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* X park while EN is low
* The limiter is long because with EN low there is no bias to mirror from.
XIP enb EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML1 limit_1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ twelve in series, about 45 nA at tt
XML2 limit_2 EN limit_1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML3 limit_3 EN limit_2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML4 limit_4 EN limit_3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML5 limit_5 EN limit_4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML6 limit_6 EN limit_5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML7 limit_7 EN limit_6 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML8 limit_8 EN limit_7 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML9 limit_9 EN limit_8 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML10 limit_10 EN limit_9 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML11 limit_11 EN limit_10 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML12 X EN limit_11 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Mirror off while EN is low: a floating mirror gate turns the mirror full on when the
* cascodes wake, and dumps tens of uA into X and Cx.
XMGOFF mgate EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds against the cascodes while the bias lines settle
* three copies of the w=12 driver park X just under its no-load level, so the pass device
* carries about the divider current when the loop takes over
XMR1 X X replica VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2 X X replica VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR3 X X replica VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRS replica enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cw_gate_a gate_a VSS 3f  $ wire estimate
Cw_gate_b gate_b VSS 3f  $ wire estimate
Cw_fold_a fold_a VSS 4f  $ wire estimate
Cw_fold_b fold_b VSS 4f  $ wire estimate
Cw_cas_x cas_x VSS 2f  $ wire estimate
Cw_mgate mgate VSS 3f  $ wire estimate
Cw_mir_a mir_a VSS 3f  $ wire estimate
Cw_mir_b mir_b VSS 3f  $ wire estimate
Cw_pcas_x pcas_x VSS 2f  $ wire estimate
Cw_pcas_d pcas_d VSS 2f  $ wire estimate
Cw_tail tail VSS 2f  $ wire estimate
.ends aurel_ea
