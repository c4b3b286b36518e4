# make demo: fixtures not found from a clone, then a stop at 280 us

`make demo` in a clean clone under /tmp with an empty HOME stopped at once, with ngspice unable
to find bench/regulator.inc. The demo writes its deck into build/demo and runs ngspice there.
The .spiceinit it wrote set sourcepath to the project's root, and ngspice did not use it for
the clone, though it did in the working tree. scripts/demo.py now gives ngspice the root as
NGSPICE_INPUT_DIR, and the deck's includes are found (clean clone of 600fa75, one core).

With that fixed, the same run stopped at 280 us on a too small time step at xldo.xbias.ok2,
after 2 min 21 s. Its operating point had needed gmin stepping with a singular matrix at
xldo.xfb.r2_1. The demo deck enabled the regulator at 10 us with its own EN source and took
its operating point without the divider hold that the row benches get from bench/started.inc
and bench/divider_off.inc, so the res_xhigh_po divider could run off during the search
(doc/failures/bench-off-state-operating-point.md).

Fix: the demo deck now includes bench/started.inc, as the row benches do, instead of its own
EN source. The operating point is taken with EN low and the divider held at 0 V, EN rises at
1 us, and every later event of the demo moved 9 us earlier (RANGE at 291 us, the 3 mA step at
391 us, end at 491 us). The deck stays on the schematic of every block, the amplifier
included, and the demo says so in its first line.

`time make demo` in a clean clone of 92e39ed under /tmp with an empty HOME, on one core:

| Figure | Value |
|---|---|
| wall time, build included | 54 s |
| startup_us (to 1% after EN) | 142.9 |
| ready_us | 254 |
| vout_eco_v | 1.201 |
| vout_normal_v | 1.200 |
| undershoot_mv (0.1 to 3 mA) | 109.3 |

The operating point still starts gmin stepping (ngspice prints that dynamic gmin stepping
failed and true gmin stepping completed), and it lands on the off state, with VOUT and
the divider taps at 0 V and G at VIN. The start-up time at tt reads the bump at the end of boost, 137 us after EN, which
leaves the 1% band for a few microseconds.
