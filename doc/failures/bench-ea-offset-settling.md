# ea_offset: read before the slowest ss_cold samples had settled

The clean-clone CI run of 6584197 read ea_offset -122.7 mV (|mean| + 3 sigma) at ss_cold,
from two of 30 samples far outside the rest (about -166 and -125 mV against at most -17 mV for
the others); tt and ff_hot read normally.

## Cause

The bench read the offset over 80 to 100 us. At ss_cold the bias reaches the amplifier's
unity loop late, and in those samples X was still slewing at 100 us, so the average was a
point on the way, not an offset. The drift figure the bench printed was not used to reject
the run.

## Fix

bench/ea_offset.sp now runs to 180 us, reads 160 to 180 us, and prints offset_mv only if the
level moved less than 200 uV since 140 to 160 us, so an unsettled run gives no figure and
fails. On 6c4030a the 30 ss_cold samples moved at most 35 uV between the two windows and read
-2.88 mV (`signoff sim signoff/aurel_ea.toml ea_offset --corner ss_cold -j 6`, extracted),
and the clean-clone CI run of cd2822f read the same. The bench is converged at tt and ss_cold
with this window (doc/convergence.md, fifth round).
