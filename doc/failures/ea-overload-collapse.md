# aurel_ea: degenerated mirror lost VOUT when a fast load pulled it below ground

The dropout bench steps from no load to 3 mA in 5 us. With the degenerated mirror, its run at
ss_cold (1.45 V, schematic) ended at VOUT = -1.25 V, where the first cut recovered to about
1.17 V. Cc dragged CMP to -0.75 V, and the chopper switches on that node, whose gates sit at
0 V, then conducted into the X-side cascode and pulled X from 0.63 V to 0.18 V within 0.3 us.
The first cut's mirror fought this with hundreds of microamps, but a degenerated leg can carry
no more than its headroom over its resistor (about 0.7 uA at ss_cold), so X fell, the pass
device let go, and VOUT ran below ground. With FB below ground the pair left its input range
and the amplifier stayed dead for the rest of the run.

Fix: an overload boost. A low-Vt NMOS with its gate on VSS and its source on CMP conducts only
once CMP is below about -0.3 V, and a PMOS mirror feeds four times that current into X. It is
off in regulation, where its Vgs is -CMP. The local lines vbn_l (2 pF to VSS) and vcp_l (1 pF
to VIN) also got capacitors, since the folding nodes' swing pulled vbn_l from 0.69 V to 0.40 V.
The same dropout run now reads 1.189 V at ss_cold and 1.198 V at tt over its 40 to 80 us window.

Lower mirror headroom costs undershoot for the same reason. With the replica string cut to
0.23 V at ss_cold, loadstep read 257 mV there against 163 mV at 0.27 V, so the headroom stays
at 0.27 V.
