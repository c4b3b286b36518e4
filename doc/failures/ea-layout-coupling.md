# aurel_ea layout: chopped offset raised by wiring coupling

The first drawn amplifier read 1.0 mV of chopped input offset in ea_offset at tt with no
mismatch (extracted), against 0.47 mV on the schematic. Every net that leaves its row climbs
a metal 3 spine on the right, and the spines first sat in port order. X and CMP ran side by
side (22 fF), fold_a coupled 16 fF to CMP and fold_b 1.3 fF, and gate_a and gate_b each had a
different neighbour. Those unequal couplings put a residual on the chopped nodes that the
chopper does not cancel.

We moved the clock spines away from the inputs, with the supplies in between, and gave every
side-a net and its side-b partner the same neighbours, with grounded shield spines between
the pairs. Short rows now sit against the spines, so their tracks stay short. The same bench
read 0.64 mV after the reordering and 0.435 mV with the shields (earlier amplifier netlist).
On the final netlist it reads 0.52 mV, which is still above the row's 0.5 mV. The schematic
alone reads 0.47 mV, so the rest of the gap is in the circuit, not the wiring (signoff/pending).

## Clock tracks beside the input gates

With the spines shielded, ea_offset on the extracted amplifier still read -7.0 and -5.8 mV at
ss_cold (two samples) against -0.73 and -0.35 mV on the schematic, and the regulator's error
bench read -5.06 mV there. We found the cause by dropping groups of Magic's capacitors from one
sample's netlist and rerunning it. Without the couplings from the four clock phases to gate_a,
gate_b, FB and VREF the offset fell to -0.12 mV, and without those to gate_a and gate_b alone
to -0.02 mV. In the channel above CH1 the track packing had put p1's track beside gate_a's and
p2's beside gate_b's, 4.5 fF each. Each gate then took its clock charge on the edge that joins
it to FB and gave it back on the edge that joins it to VREF, a net current into the 250 kOhm
side that grows as the amplifier slows at ss_cold.

Every channel now packs the clock phases below a grounded track and all other nets above it
(layout/aurel_ea.py). On the same samples the extracted amplifier reads -0.82 and 0.02 mV at
ss_cold, and with no mismatch the regulator's error bench reads -0.70 mV against -0.43 mV on
the schematic (ss_cold, 1.45 V).
