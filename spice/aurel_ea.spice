* aurel_ea: chopped PMOS-input folded-cascode error amplifier
.subckt aurel_ea VIN VSS EN VREF FB X CMP p1 p1b p2 p2b vbp vcp vcn vbn strong
* vcp is left unconnected: the PMOS cascodes take their gate from the replica below.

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
* Four quarters a side, drawn ABBA over BAAB.
XMA1 fold_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion at 0.1 uA, w=16 l=2 a side for its mismatch
XMA2 fold_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 fold_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 fold_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 fold_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 fold_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 fold_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 fold_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range select, local
XSBP strong_b strong VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN strong_b strong VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local sink line
* vbn moves with the range because its diode is a single device. The sinks are degenerated
* legs at a fixed current density, so they get a line of their own from a matching diode bank.
XFEED vbn_l vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, Iu in eco, 5 Iu in normal
XDL1 vbn_l vbn_l dls1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter sink leg at Iu
XRDL11 dls1 dls1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=210  $ four sink resistors, same drop at a quarter of the current
XRDL12 dls1_1 dls1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL13 dls1_2 dls1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL14 dls1_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XDL2 dl2 vbn_l dls2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL21 dls2 dls2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL22 dls2_1 dls2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL23 dls2_2 dls2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL24 dls2_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XDW2 vbn_l strong dl2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ leg switch at the drain
XDL3 dl3 vbn_l dls3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL31 dls3 dls3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL32 dls3_1 dls3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL33 dls3_2 dls3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL34 dls3_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XDW3 vbn_l strong dl3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL4 dl4 vbn_l dls4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL41 dls4 dls4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL42 dls4_1 dls4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL43 dls4_2 dls4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL44 dls4_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XDW4 vbn_l strong dl4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL5 dl5 vbn_l dls5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL51 dls5 dls5_1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL52 dls5_1 dls5_2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL53 dls5_2 dls5_3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XRDL54 dls5_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XDW5 vbn_l strong dl5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Both local lines carry one unit of current and many gates. Their capacitors hold them while
* an overload swings the folding nodes below ground.
XCBN vbn_l VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF
XDOFF vbn_l enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folding sinks, five legs a side, legs 2 to 5 only while strong
* About 80 mV across each leg resistor at tt cuts the sinks' gm, and with it their share of the offset, by three.
XMSA1 fold_a vbn_l ssa1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.4 uA a leg in both ranges
XRSA1 ssa1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210  $ 200k, about 80 mV at tt
XMSA2 sda2 vbn_l ssa2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSA2 ssa2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSA2 fold_a strong sda2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA3 sda3 vbn_l ssa3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSA3 ssa3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSA3 fold_a strong sda3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA4 sda4 vbn_l ssa4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSA4 ssa4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSA4 fold_a strong sda4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSA5 sda5 vbn_l ssa5 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSA5 ssa5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSA5 fold_a strong sda5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB1 fold_b vbn_l ssb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSB1 ssb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XMSB2 sdb2 vbn_l ssb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSB2 ssb2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSB2 fold_b strong sdb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB3 sdb3 vbn_l ssb3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSB3 ssb3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSB3 fold_b strong sdb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB4 sdb4 vbn_l ssb4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSB4 ssb4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSB4 fold_b strong sdb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB5 sdb5 vbn_l ssb5 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSB5 ssb5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
XWSB5 fold_b strong sdb5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folding chopper CH2
* Driven from the complementary phases, so both sides conduct through CH1's dead time and
* the folding nodes never float.
XS2A fold_a p2b cas_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.3 uA at 0.2 V, few kOhm
XS2B fold_b p2b CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2C fold_a p1b CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2D fold_b p1b cas_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS cascodes, CMP on the diode side
XMCX X vcn cas_x VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA
XMCD mgate vcn CMP VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA

* PMOS cascode gate from a replica
* The replica's resistor drop sets the mirror's headroom (leg resistor plus Vsd). Both are poly
* over a PTAT current, so the headroom follows the mirror's UT across corners. The drop trades
* the mirror legs' room at ss_cold against the diode-side cascode's at ff_hot
* (doc/failures/ea-mirror-headroom.md).
XRPF vcp_l vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, Iu in eco, 5 Iu in normal
XRPD vcp_l vcp_l rps VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a third of the cascode at a third of its current
XRP1 rps rps1 VSS sky130_fd_pr__res_high_po w=0.35 l=994  $ five segments, 4.9 MOhm in eco; 920 um left the mirror legs near triode at ss_cold
XRP2 rps1 rps2 VSS sky130_fd_pr__res_high_po w=0.35 l=994
XRP3 rps2 rps3 VSS sky130_fd_pr__res_high_po w=0.35 l=994
XRP4 rps3 rps4 VSS sky130_fd_pr__res_high_po w=0.35 l=994
XRP5 rps4 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=994
XRPSW rps1 strong_b VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few kOhm against 4.9 MOhm, a fifth in normal
XCCP vcp_l VIN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ about 1 pF, on VIN so the gate follows the supply
XRPOFF vcp_l EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascodes
* Low-Vt like their replica: a standard replica diode needs about 1.2 V at ss_cold, which leaves
* its current source no room at 1.45 V.
XMPX X vcp_l pcas_x VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA
XMPD mgate vcp_l pcas_d VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 units at 0.3 uA

* mirror chopper CH3, on the complementary phases like CH2
XS3A mir_a p2 pcas_d VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.3 uA near VIN, fully on
XS3B mir_b p2 pcas_x VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3C mir_a p1 pcas_x VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3D mir_b p1 pcas_d VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror, five legs a side, legs 2 to 5 only while strong
* Low-Vt so that mgate stays well above CMP at ss_cold and 1.45 V.
* The legs are small and their resistors bypassed because mgate's pole sits inside the local
* loop: ten w=6 l=4 legs on degenerated gm left 34 deg at the CMP break (loop, tt). Offset
* is a DC matter, so the resistors still do their work below the loop's crossover.
XMMA1 mir_a mgate msa1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.3 uA a leg in weak inversion
XRMA1 msa1 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280  $ 270k, about 80 mV at tt
XCMA1 msa1 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, the resistor is bypassed above 1.2 MHz
XMMA2 mda2 mgate msa2 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMA2 msa2 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMA2 msa2 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMA2 mir_a strong_b mda2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMA3 mda3 mgate msa3 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMA3 msa3 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMA3 msa3 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMA3 mir_a strong_b mda3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMA4 mda4 mgate msa4 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMA4 msa4 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMA4 msa4 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMA4 mir_a strong_b mda4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMA5 mda5 mgate msa5 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMA5 msa5 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMA5 msa5 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMA5 mir_a strong_b mda5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMB1 mir_b mgate msb1 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMB1 msb1 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMB1 msb1 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMMB2 mdb2 mgate msb2 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMB2 msb2 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMB2 msb2 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMB2 mir_b strong_b mdb2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMB3 mdb3 mgate msb3 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMB3 msb3 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMB3 msb3 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMB3 mir_b strong_b mdb3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMB4 mdb4 mgate msb4 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMB4 msb4 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMB4 msb4 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMB4 mir_b strong_b mdb4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMB5 mdb5 mgate msb5 VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMB5 msb5 VIN VSS sky130_fd_pr__res_high_po w=0.35 l=280
XCMB5 msb5 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XWMB5 mir_b strong_b mdb5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* overload boost
* When VOUT collapses, Cc pulls CMP below ground and the degenerated mirror cannot carry that
* current to X, so X fell and the regulator lost VOUT. XOB1 conducts only with CMP below about
* -0.3 V, and the PMOS pair then lifts X directly. It is off in regulation (Vgs = -CMP).
XOB1 boost_d VSS CMP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOB2 boost_d boost_d VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOB3 X boost_d VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four times the sensed current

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

.ends aurel_ea
