# Model: chopped output error missed at ff_hot

With CH1 as the model's only chopping term, the model bench read the chopped output error at
ff_hot with no mismatch as 1.526 mV against the transistors' 4.151 mV (commit b26fc7f), a miss
of 2.63 mV against model_agreement's 1.5 mV. At tt and ss_cold the misses stayed under 1.0 mV.

Cause: most of the residual does not come from CH1. The same run with the schematic amplifier
missed by only 0.65 mV, and CH1's term read 0.0007 mV, so the drawn amplifier's wiring couples
the clocks into nodes that a block run of CH1 alone never sees.

Fix: the residual is now taken from the whole amplifier, as the sign-off supplies it, in the
unity loop of ea_offset (bench/model_amplifier.sp). Its chopped offset on X at ff_hot is
2.095 mV against 0.819 mV held in either phase, so 1.276 mV of residual and 2.551 mV at VOUT.
The model then reads 4.076 mV, 0.075 mV from the transistors (commit d96f0dc, the run without
mismatch of `signoff sim signoff/aurel.toml model --corner ff_hot -j 1 --samples 2`).

A related trap: with boost tied low in that loop, the bias comes up about 50 us after enable
at ss_cold. Read over ea_offset's window of 80 us to 100 us, sample 2's chopped offset on X was
-18.6 mV against a final -0.57 mV (the first version of the deck, run outside the sign-off on
that sample's netlist and header). The deck now reads 160 us to 180 us, and fails a run whose
offset moves by more than 0.05 mV from the 20 us before.
