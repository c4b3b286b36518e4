# Drawn amplifier: the local loop through Cc lost its margin at full load

With aurel_ea extracted (couplings under 1 fF lumped), the clean-clone CI run of 600fa75 read
pm_normal 2.9 deg at tt, 10.6 at ss_cold and 39.3 at ff_hot, and pm_eco 44.9 deg at tt, where
the amplifier's schematic gave 56.5 and 58.4 deg. Every low margin was at the CMP break, at 3 mA
in normal and 200 uA in eco. The FB break stayed at 83 to 92 deg.

## Cause

Above Cx's corner (about 1 MHz) X sits on Rx, so the local loop (CMP, the diode-side cascode,
mgate, the mirror, X, the driver, G, VOUT and back through Cc) has a nearly flat gain of about
Rx times the driver's gain times Cc/Cout. At 3 mA it was still 10 dB at 1 MHz and fell only
10 dB a decade, so it crossed near 10 MHz, where only the amplifier's own parasitic poles roll
it off. The crossing then hangs on a few hundred femtofarads.

One run of the normal 3 mA deck at tt, phase A, with the amplifier's wiring capacitors scaled,
showed it plainly. The crossing stayed at 10 MHz while the margin went 56.5, 42.8, 28.2, 14.4 and
2.9 deg for 0, 25, 50, 75 and 100% of the wiring capacitance. Dropping the capacitors of any one
net (CMP, X, mgate, the folding nodes, VIN) moved it by less than 9 deg. The mirror's nets
(mir, pcas and the legs' inner nodes, about 110 fF each) gave about 25 deg between them. The
margin is spread over the whole mirror path, so no single layout change could win it back.

## Fix

Rx sets that flat gain, so Rx came down: the normal leg of aurel_fb from 11.1 to 5.5 kOhm
(Rx 9 to 4.8 kOhm) and the four eco segments from 11.4 to 8.6 kOhm each (Rx 46 to 34 kOhm).
The same deck read 65.6 deg at 5.5 MHz with the normal leg at half and 87.7 deg at 3.4 MHz with
it at a third. The eco 200 uA deck read 46.4, 56.8 and 61.8 deg for segments of 11.4, 8.6 and
6.9 kOhm. The damping zero moves from 170 to 230 kHz in eco and from 0.9 to 1.7 MHz in normal,
both far above the main loop's crossing (9 and 40 kHz), so the FB break did not move.

The loop bench at tt with the new Rx, both layouts extracted, read pm_normal 55.3 deg and
pm_eco 55.3 deg (phase B), the lowest margins now at 100 uA in normal and 200 uA in eco.
