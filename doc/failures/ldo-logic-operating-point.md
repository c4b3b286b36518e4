# Benches: the logic's flops settle in their reset state at the operating point

The settled benches (error, ripple, iq and the others) start from an operating point with EN
high, so they do not spend the start-up time in every run. With `.nodeset` hints on the flops,
the operating-point search still left the counter at zero and boost high, so the first iq run
measured the eco range at boosted currents (6.8 uA).

Fix: `make` writes build/ctrl/ready_state.inc from the gate netlist, with `.ic` on each flop's
storage nodes for the state after READY (count 24, boost low, READY high). An `.ic` holds the
nodes through the operating point and releases them at the start of the transient, so the
logic starts still, with its clock gated. The error bench prints READY at its end to show it.

The same benches met a second trap in the bias core. A beta multiplier also balances with no
current, and in one mismatch sample at tt and 1.45 V the operating point put the core there,
with VOUT at -0.4 V under the 100 uA sink. bench/settled_op.inc gives the core's nodes
running values as `.nodeset` hints. An `.ic` on the core's gate fixed that sample but moved
the whole operating point at ss_cold and ff_hot, where that gate sits 70 mV higher or
60 mV lower.

Since the row benches run the logic as XSPICE gates and start from the regulator off (see
ldo-false-operating-point.md), only iq uses the `.ic` state. The XSPICE flops take the same
state from their `ic` parameter when a deck sets `ctrl_ready=1`.
