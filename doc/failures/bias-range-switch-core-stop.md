# aurel_bias: a range change stopped the core at ss_cold

The normal-range legs first took their gates from the core through transmission gates, and
their gate lines rested at VIN or VSS in eco. In regulate at ss_cold, RANGE rising connected
those lines to vp and vn, their charge pulled the core towards its zero-current state, and it
stayed there: vbn fell from 0.63 V to 0.46 V, the amplifier lost its bias, and VOUT collapsed
under the next load step.

Fix: the legs' gates now stay on the core, and each group of four legs is switched at its
drain. The NMOS legs feeding vbp and vcp use an NMOS switch. The PMOS legs feeding vbn and vcn
use a full transmission gate, because at ss_cold and 1.45 V an NMOS switch at vcn (0.8 V) is
barely on, and biasstart then read only 2.4 times the eco current in normal. With the gate the
unit sink carries 318 nA in normal against 66 nA in eco at ss_cold.
