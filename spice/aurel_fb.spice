* AUREL divider and compensation capacitors
.subckt aurel_fb VOUT FB CMP X normal VSS

* R1 = R2 = 500 kOhm, ten 50 kOhm segments a leg
* w=5.73 l=141.76 is 812 um2 a segment and 8,120 um2 a leg, which gave 1.6 mV of output
* error at 3 sigma over 30 samples against the 2 mV budget. 500 kOhm a leg keeps the divider
* at 1.2 uA, a fifth of the eco quiescent budget.
XR1_01 VOUT r1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_02 r1_1 r1_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_03 r1_2 r1_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_04 r1_3 r1_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_05 r1_4 r1_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_06 r1_5 r1_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_07 r1_6 r1_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_08 r1_7 r1_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_09 r1_8 r1_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR1_10 r1_9 FB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_01 FB r2_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_02 r2_1 r2_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_03 r2_2 r2_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_04 r2_3 r2_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_05 r2_4 r2_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_06 r2_5 r2_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_07 r2_6 r2_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_08 r2_7 r2_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_09 r2_8 r2_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76
XR2_10 r2_9 VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=141.76

* res_xhigh_po can settle on a false operating point of hundreds of volts, so the taps
* start the search near their regulated levels in every bench.
.nodeset v(FB)=0.60
.nodeset v(r1_1)=1.14 v(r1_2)=1.08 v(r1_3)=1.02 v(r1_4)=0.96 v(r1_5)=0.90
.nodeset v(r1_6)=0.84 v(r1_7)=0.78 v(r1_8)=0.72 v(r1_9)=0.66
.nodeset v(r2_1)=0.54 v(r2_2)=0.48 v(r2_3)=0.42 v(r2_4)=0.36 v(r2_5)=0.30
.nodeset v(r2_6)=0.24 v(r2_7)=0.18 v(r2_8)=0.12 v(r2_9)=0.06

* Unit capacitor: cap_mim_m3_1 w=l=30, 1.82 pF at nominal. Tune Cc, Cx and Cout by adding or removing units.

* Cc, 8 units (14.5 pF), bottom plate on VOUT
* about 15 pF keeps the amplifier's noise share near 50 uV
XCC1 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC5 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC6 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC7 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC8 CMP VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Cx, 11 units (20.0 pF), bottom plate on the damping node
* 40 pF left X too slow for the 0.1 to 3 mA step (239 mV undershoot at tt)
XCX01 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX02 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX03 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX04 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX05 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX06 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX07 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX08 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX09 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX10 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX11 X m sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Rx, 34 kOhm, four 8.6 kOhm segments
* Magic extracts res_high_po only at its standard widths. 1.41 um halves the effect of the
* width variation on Rx, and so on the damping, against 0.69 um.
* Above Rx Cx's corner X sits on Rx, so the local loop through Cc keeps a flat gain of about
* Rx times the driver's gain up to the amplifier's own poles. 46 kOhm left 46 deg at the CMP
* break in eco with the drawn amplifier (doc/failures/ea-layout-local-loop.md).
XRX1 m rx1 VSS sky130_fd_pr__res_high_po w=1.41 l=36.29
XRX2 rx1 rx2 VSS sky130_fd_pr__res_high_po w=1.41 l=36.29
XRX3 rx2 rx3 VSS sky130_fd_pr__res_high_po w=1.41 l=36.29
XRX4 rx3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36.29
* normal leg, 14 kOhm, brings Rx to 10 kOhm at light load
* At full load the local loop's flat gain is G2 times Rx, and G2 grows with the load, so a
* fixed leg cannot serve both ends: 4.8 kOhm left 38.7 deg at 3 mA, ss_cold and 1.95 V, and
* less Rx took 100 uA below 51 deg (doc/failures/ea-local-loop-top-of-rail.md).
XRXN1 m rxn VSS sky130_fd_pr__res_high_po w=0.69 l=29  $ narrower, so 14 kOhm fits the eco strips' length
* load-tracking leg
* Gate on X, so its overdrive is the driver's and its conductance follows G2 in strong
* inversion, at any corner. Off at light load. It carries no DC, since m sits at VSS.
XMRT m X rxn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ driver's length, Rx about 2 kOhm at 3 mA
XMRX rxn normal VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on in normal, small against the leg

* Cout, 55 units (100 pF, the specified on-chip output capacitor)
XCO01 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO02 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO03 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO04 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO05 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO06 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO07 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO08 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO09 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO24 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO25 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO26 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO27 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO28 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO29 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO30 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO31 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO32 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO33 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO34 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO35 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO36 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO37 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO38 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO39 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO40 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO41 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO42 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO43 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO44 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO45 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO46 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO47 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO48 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO49 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO50 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO51 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO52 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO53 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO54 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO55 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends aurel_fb
