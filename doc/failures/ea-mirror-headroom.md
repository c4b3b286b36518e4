# aurel_ea: mirror legs near triode at ss_cold and 1.45 V

The clean-clone CI run of 600fa75 read output_error -6.17 mV (|mean| + 3 sigma, 30 samples) at
ss_cold and 1.45 V, with the chopped sigma 1.90 mV there against 0.64 to 0.99 mV at the other
corner points (doc/chopping.md). The amplifier's own row, ea_offset, showed the same corner:
sigma 0.86 mV at ss_cold against 0.29 mV at tt.

## Diagnosis

We reran two ss_cold samples of that run's ea_offset decks with the clock held in each phase.
Sample 3 read -6.52 mV in phase A and 4.37 mV in phase B, so an unchopped share of -1.07 mV,
and -2.17 mV chopped. At 1.95 V the same sample read -5.29 and 5.38 mV held (unchopped -0.05 mV)
and 0.01 mV chopped. The residual came from the supply, not from the pair.

The node voltages of that held run at 60 us showed the mirror legs with 0.15 V from source to
drain (msa1 1.384 V, mir_a 1.234 V) at about 0.76 V of gate drive, which is the edge of triode
for these low-Vt legs at -40 C. A leg in triode has a low output resistance, so the PMOS
cascodes' mismatch, which CH3 does not chop, turned into a current error at X. Every other
device had room: the folding sinks 0.10 V in both supplies, the cascodes 0.4 to 0.6 V.

## Fix

The replica's resistor sets that headroom. In the same decks, on the extracted amplifier:

| Replica segments | ss_cold sample 3, chopped | ff_hot sample 3, chopped |
|---|---|---|
| 920 um (before) | -2.17 mV | 0.49 mV |
| 1058 um | -1.44 mV | 0.93 mV |
| 1196 um | -1.14 mV | 1.64 mV |

More drop moves the diode-side PMOS cascode toward triode at ff_hot, where its own mismatch
then shows. Halving the mirror's leg resistors instead read -1.49 mV at ss_cold and 1.35 mV at
ff_hot, so it was not kept. With 1058 um the error bench read -4.02 mV at ss_cold and 1.45 V
and 5.92 mV at ff_hot and 1.95 V, too close to 6 mV. The segments are now 994 um, and the same
benches read -2.96 mV at ss_cold and 1.45 V (sigma 0.92 mV) and 4.86 mV at ff_hot and 1.95 V,
30 samples each, both layouts extracted, on the commit that made this change. The loop bench at
ff_hot then read pm_normal 47.8 deg and pm_eco 51.6 deg.

A headroom that follows the mirror's own saturation voltage over corners (a replica of the leg
under the cascode's replica diode) would free both ends, and the amplifier's residual offset
(ea_offset, 0.5 mV) still needs it.
