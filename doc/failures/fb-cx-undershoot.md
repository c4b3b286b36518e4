# aurel_fb: Cx of 40 pF made the load step too slow

With Cx = 40 pF and Rx = 30 kOhm (6 kOhm in normal), loadstep at tt gave 239 mV of undershoot
against 180 mV. X must rise about 0.35 V during the 10 us edge, and the normal-range folding
current of about 1.5 uA moves 40 pF at only 37 mV/us.

Fix: Cx is 20 pF and Rx 46 kOhm (9 kOhm in normal), which keeps the damping zero near where
it was. Undershoot is 126 mV at tt and 153 mV at ss_cold, and the margin of the local loop
(CMP break) is 67 degrees in eco and 59 degrees in normal at tt. Halving Cx with Rx unchanged
gave 118 mV but only 50 degrees.
