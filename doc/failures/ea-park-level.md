# aurel_ea: X parked above the driver's no-load level

The park replica was sized for a w=5 driver, but the driver became w=12 to meet dropout.
X parked at 0.44 V, where the real driver already carries several hundred nanoamps, and the
25x mirror charged VOUT at about 0.1 V/us as soon as bias_ok let G go, ahead of the amplifier.

Fix: the replica is three copies of the w=12 driver, which parks X at 0.36 V at tt, just below
the no-load level of 0.39 V. The pass device then carries about the divider current when the
loop takes over, and the start-up ramp is set by the amplifier's slew.
