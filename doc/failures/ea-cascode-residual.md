# aurel_ea: chopped error at ss_cold set by the unchopped cascodes

The sign-off run of the first cut (error bench, schematic, 30 samples) read output_error at
ss_cold and 1.45 V as 11.4 mV |mean| + 3 sigma, with sigma 3.5 mV. The chopper itself worked,
since the chopped error followed the mean of the two held errors. What remained was the PMOS
cascodes' mismatch, which sits outside CH2 and CH3. The mirror was in triode there (drains at
1.347 V, Vsd 0.1 V), so the cascodes set the mirror current almost directly.

Fix: the PMOS cascode gate comes from a replica in the amplifier (see
ea-replica-cascode-gate.md). A low-Vt cascode diode sits under a five-segment res_high_po
string that carries one unit of current, with four segments shorted while `strong` is high so
the drop is the same in both ranges. The string's drop is the mirror's headroom, 0.27 V at
ss_cold and 1.45 V (0.06 V across the leg resistor, 0.18 V Vsd). The mirror legs are
degenerated too (see ea-held-offset.md), which raises their output resistance further.

With the final amplifier, `signoff sim signoff/aurel.toml error --samples 10` (schematic)
reads |mean| + 3 sigma of 2.3 mV (tt, 1.45 V), 2.3 mV (tt, 1.95 V, nine samples), 3.0 mV
(ss_cold, 1.45 V), 2.8 mV (ss_cold, 1.95 V), 2.7 mV (ff_hot, 1.45 V) and 3.0 mV (ff_hot,
1.95 V). Sigma is 0.6 to 0.8 mV everywhere. Sample 1 at tt and 1.95 V is left out of that figure
only: its operating point put FB at 541 V (the res_xhigh_po false operating point) and the run
settled with VOUT at 1.80 V, so the row itself reads 631 mV until the benches start from a
defined state.
