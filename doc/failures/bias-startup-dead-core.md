# aurel_bias: a dead core stayed dead with EN and VIN steady

The run detector was preset to VIN while EN was low and pulled up by a 130 fF capacitor on
a supply ramp, so the injector fired only on an EN edge or a ramp. In the error benches of
the clean-clone sign-off run, 4 of 180 runs (tt and ff_hot, schematic) began from an
operating point with the core off, EN high and VIN steady, and VOUT stayed near -3.0 V or
+2.1 V for the whole run.

Fix: det is now pulled up by eight pfet_01v8 w=0.42 l=20 in series, gated by EN, against
two core-unit sinks. The pull-up runs in strong inversion and carries 20 nA at ss_cold and
100 nA at ff_hot, always below the 140 to 290 nA of the two units, so det falls to about
14 mV once the core runs and rises whenever the core carries less than half the pull-up.
biasstart has a case that starts with EN high, VIN steady, and the core and det held at
zero by .ic. On the schematic it reaches 10% of the final current in 1.89 us (tt),
2.83 us (ss_cold) and 1.71 us (ff_hot). With the core running, the injector draws
2.6e-5 % of the unit current at tt and 7e-4 % at ff_hot.

The fault that ties the injector's gate to VSS still leaves the core dead: start_us reads
195 us at ss_cold against 50 us.
