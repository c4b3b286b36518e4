# startup: the overshoot at ff_hot read with too long a time step

The clean-clone CI run of cd2822f read the start-up overshoot as 48.99 mV at ff_hot, met
against the project's 60 mV. At ff_hot VOUT peaks about 6 us after EN, in its first rise and
before the loop takes over, and the bench ran at trtol 7 (`set xtrtol=7`) with a 200 ns
maximum step, which stepped over that peak. Its convergence had been checked at tt and ss_cold
only, where the peak is small.

## Cause

On 165f09a at ff_hot, with aurel_ea and aurel_fb extracted, the same deck read 40.38 mV at
trtol 7 and 200 ns, 96.48 mV at trtol 1 and 100 ns, 99.53 mV at trtol 1 and 50 ns, and
101.38 mV at trtol 1, reltol 1e-4 and 100 ns.

## Fix

bench/startup.sp runs at trtol 1, reltol 1e-4 and a 100 ns step. Half the step moved the
ff_hot peak by -0.05 mV and reltol 1e-5 by +0.17 mV, against a tenth of its 41.4 mV miss
(doc/convergence.md, sixth round). The overshoot row now reads 101.38 mV at ff_hot and is open
in signoff/pending.
