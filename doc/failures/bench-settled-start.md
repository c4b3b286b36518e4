# Benches: no settled start with EN high

The sampled benches (error, error_held, ripple) spend most of their run in a start-up from
off. We tried to start them settled instead, with EN high at the operating point, the XSPICE
logic in its state after READY (`ctrl_ready=1`) and the bias core hints of
bench/settled_op.inc, so that boost would be low from the start.

## Operating point with the loop closed

With a `.nodeset` of 1.2 V on VOUT added to those hints, the operating point failed in every
run we tried, four samples at ss_cold and 1.45 V and two at tt (error's sources, 100 uA,
normal range). Direct iteration, dynamic and true gmin stepping and source stepping each
failed, ngspice fell back to its transient operating point from an unpowered start, and the
analysis stopped with `op simulation(s) aborted`. On the way the search printed a singular
matrix at the divider taps (xldo.xfb.r2_3, r1_6), and in two of the four ss_cold samples
the res_xhigh_po body expression went out of range for `^` (1e224 and 3e281). The divider
hints in aurel_fb do not keep the search near the regulated state.

## Operating point with the divider held

Holding VOUT, FB and the eighteen taps at their regulated levels by `.ic`, as
bench/divider_off.inc does at 0 V for the off state, gave an operating point: sample 1 by true
gmin stepping, sample 2 only through the transient fallback. The loop is open while VOUT is
held, so the amplifier drives X to one end, and the release at the start of the transient is
a large step rather than a settled start.

| ss_cold, 1.45 V | X at the operating point | G | VOUT after release | VOUT within 1 mV |
|---|---|---|---|---|
| sample 1 | 0.184 V | 1.148 V | falls to -0.28 V within 2 us | after about 60 us |
| sample 2 | 0.962 V | 0.321 V | jumps to 1.446 V within 0.2 us | after about 40 us |

VOUT below ground is the state that bench/started.inc exists to avoid, and the direction of
the step follows the sign of each sample's offset. Raising the held level to push every sample
to the same side would still leave a release that eco needs five of its 30 us time constants
to settle from.

## Outcome

Every settled bench still starts from the regulator off. The logic is reset while bias_ok is
low, so each run counts twelve clock periods before boost falls (145.0 us at ss_cold and
1.45 V), two thirds of the 220 us that an error run simulates. Runs:

```
signoff sim CONFIG try_op --corner ss_cold --samples 4 --at vdd=1.45 -j 2 --out /tmp/bench/try_op
signoff sim CONFIG try_op --corner tt --samples 2 -j 2 --out /tmp/bench/try_op_tt
signoff sim CONFIG try_hold --corner ss_cold --samples 2 --at vdd=1.45 -j 2 --out /tmp/bench/try_hold
```

where CONFIG included signoff/aurel.toml and added the two trial decks.
