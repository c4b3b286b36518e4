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
