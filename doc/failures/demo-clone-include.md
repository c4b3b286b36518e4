# make demo: fixtures not found from a clone

`make demo` in a clean clone under /tmp with an empty HOME stopped at once, with ngspice unable
to find bench/regulator.inc. The demo writes its deck into build/demo and runs ngspice there.
The .spiceinit it wrote set sourcepath to the project's root, and ngspice did not use it for
the clone, though it did in the working tree. scripts/demo.py now gives ngspice the root as
NGSPICE_INPUT_DIR, and the deck's includes are found (clean clone of 600fa75, one core).

With that fixed, the same run stops at 280 us on a too small time step at xldo.xbias.ok2,
after its operating point needed gmin stepping with a singular matrix at xldo.xfb.r2_1. The
demo deck does not take the divider hold of bench/started.inc. That stop is not fixed yet and
stands in signoff/pending under demo.
