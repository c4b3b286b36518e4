# loop bench: closed-loop operating point with VOUT below ground (open)

After the bias gained its VIN and VREF monitors, the loop bench gave no margin at any
corner. The operating point converged only through the transient fallback, and landed at
VOUT -0.59 V, FB -0.29 V, every divider tap negative and G at 1.65 V, so the pass device
was off and the 10 uA sinks held VOUT below ground (tt, one run). The bias itself came up
correctly in that solution (vn 0.49 V, bias_ok high, VREF 0.6 V).

Three starts were tried and none changed the solution: nodesets on the divider taps and the
bias core inside each copy, a first operating point with VOUT forced to 1.2 V through 1 Ohm
before the force was removed, and loads that fade out below 50 mV. The row stays pending.
The next thing to try is an AC analysis about a transient start-up, by saving the node
voltages at the end of a short start-up run and using them as the operating point.
