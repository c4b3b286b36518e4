# aurel_clk: spikes at every chopping edge in normal range

In the dead time of the first cut every CH2 and CH3 switch was open, the folding nodes fell
towards VSS, and on reconnection X jumped. ripple_normal (3 mA, normal range, settled,
schematic) read 60.8 mV peak-to-peak at tt and 63.9 mV at ss_cold.

CH2 and CH3 now run on the complementary phases: CH2's phase-A switches on p2b and its phase-B
switches on p1b, CH3's on p2 and p1. Both of their phases conduct while CH1 is open, so nothing
floats and no new delay chain is needed. That alone gave 9.2 mV at tt but 42 mV at ff_hot.
During the overlap the two PMOS cascode sources are tied, and at ff_hot they sit 54 mV apart
(the diode-side cascode is close to triode, because the low-Vt mirror's Vsg falls to about
0.4 V there), so for the whole dead time the X-side cascode carried extra current into X.

The dead time was 21 to 49 ns over corners, far more than CH1 needs to break before make. The
delay stages went from l=7.5 to l=3 and then to l=2, which gives 2.6 ns at ff_hot and 7.6 ns at
ss_cold (clk_tran, with the new switch loads). With the final amplifier (see ea-mgate-pole.md)
ripple_normal reads 2.3 mV at tt, 1.8 mV at ss_cold and 10.1 mV at ff_hot; at l=3 ff_hot read
15.4 mV. A longer mirror (w=2 l=12) also cured ff_hot by lowering mgate, but it raised
loadstep's undershoot at ss_cold from 168 mV to 275 mV, so the mirror was not lengthened.
