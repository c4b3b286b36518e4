# Load release overshoot without a fast clamp

A load release drove VOUT up by about 0.6 V in both ranges (drv_release, tt), and at 1.95 V
by 0.73 V (ff_hot). The driver runs in weak or moderate inversion, so each e-fold of pass
current costs 35 to 60 mV at X. With X slewing at 10 mV/us (eco) or 20 mV/us (normal), the
pass current decays with a time constant of a few microseconds while the load has already
gone, and the divider (1.2 uA) and bleeder (10 uA) cannot take that charge off 115 pF. A
pull-up that acts only once X has fallen below its regulating range comes too late, because
by then nearly all of the excess charge has already reached VOUT.

The fix is a clamp driven by the VOUT slope. Cs feeds the difference between the VOUT slope
current and a bias current into a small current comparator. Once VOUT rises faster than about
8 mV/us (tt), the comparator turns on a PMOS pull-up on G and a 2 uA pull-down on X. The
pull-up cuts the pass current within a fraction of a microsecond. The X pull-down makes the
correction stick, since Cx holds it after the pull-up lets go. With the clamp the peak rise
is 23 to 170 mV (same bench, all three corners, worst in eco at ff_hot).
