# aurel_ea: floating mirror gate charged X at enable

With EN low the amplifier's mirror gate floated near ground. When the bias woke, its cascode
lines overshot for about 0.1 us (vcn briefly at the supply), and the mirror, fully on, dumped
tens of microamps into X before bias_ok even rose. X jumped from its park level to 0.73 V and
VOUT reached 0.7 V within 0.4 us of EN, with no loop in control.

Fix: a PMOS holds the mirror gate at VIN while EN (bias_ok) is low, wide enough (w=2) to win
against the cascodes while the bias lines settle.
