# aurel_ea: standard-Vt replica left the cascode gate no room at ss_cold

The PMOS cascode gate first came from a replica of the cascode in pfet_01v8 (w=2 l=1) on a
3.8 MOhm res_high_po string, fed one unit from vbn. A probe of the regulator held in phase A
(normal range, 100 uA, schematic) read the mirror headroom (VIN minus the cascode source) as
0.30 V at tt but only 0.17 V at ss_cold and 1.45 V, with the mirror's own Vsd at 0.09 V. The
replica diode needs about 1.2 V at ss_cold, so its gate sat at 0.08 V and the unit current
source under it was in triode, which starved the string.

Fix: the replica and both PMOS cascodes are pfet_01v8_lvt. The gate now sits at 0.41 V at
ss_cold, the source has room, and the string sets the headroom (0.27 V at ss_cold and 1.45 V,
0.38 V at tt, 0.47 V at ff_hot, all from the schematic).
