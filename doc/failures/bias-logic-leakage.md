# aurel_bias: minimum-length logic leaked at ff_hot

The enable buffer, flag gates and switches inside aurel_bias were first drawn at l=0.15. In
biasstart at ff_hot the bias drew 191 nA with EN low, and 0.88 uA in eco against 0.73 uA after
the fix, because a pfet_01v8 at l=0.15 leaks about 50 nA per um at 85 C and 1.95 V.

Fix: all logic and switch devices in the block use l=0.25, where the same leakage is a few pA.
The EN-low current at ff_hot is now 0.5 nA.
