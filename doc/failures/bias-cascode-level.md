# aurel_bias: cascode replica sources too close to the rails at ss_cold

With Rcn and Rcp at 2.5 times the core resistor, biasstart at ss_cold put the vcn replica
source 0.128 V above VSS and the vcp replica source 0.117 V below VIN. Both drops are PTAT, so
they fall by about 0.75 from tt to -40 C, and 0.15 V is needed there.

Fix: Rcn is now three times the core resistor (5 segments of l=468) and Rcp 3.2 times
(5 segments of l=500). At ss_cold the sources sit 0.153 V and 0.151 V from their rails. At
ff_hot they rise to 0.25 V and 0.28 V.
