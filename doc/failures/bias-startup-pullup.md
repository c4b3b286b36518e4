# aurel_bias: always-on pull-up in the start-up detector

The first detector pulled its node up with a stack of two pfet_01v8 w=1 l=20 (the longest
length the models bin) and let a core-mirror NMOS pull it down. In an operating-point run at tt
the stack sourced several hundred nA, which the detector NMOS could not overcome, so the injector
stayed on and the core ran at about 5 Iu. A long PMOS with the full supply on its gate cannot be
made weak enough in a reasonable area.

Fix: the detector node is preset to VIN while EN is low and is coupled to VIN by a 130 fF MIM
capacitor, so the injector fires on an EN step and on a slow supply ramp without any standing
current. An off-state PMOS (l=0.18) is kept as a leak that only offsets the detector's junction
leakage at ff_hot.
