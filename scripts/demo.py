#!/usr/bin/env python3
"""Runs AUREL at the typical corner: eco start-up, then a 0.1 to 3 mA step in normal range."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "demo"
CELLS = ["aurel_bias", "aurel_clk", "aurel_ea", "aurel_drv", "aurel_fb"]

DECK = """* AUREL at tt: eco start-up, then a normal-range load step
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{includes}
.include bench/regulator.inc
.include bench/started.inc
.temp 27
.param vdd=1.8
VIN vin 0 {{vdd}}
VREFSRC vref_src 0 0.6
VCLK clk_src 0 PULSE(0 {{vdd}} 5u 10n 10n 4.99u 10u)
VRANGE range_src 0 PWL(0 0 291u 0 291.1u {{vdd}})
ILOAD vout 0 PWL(0 0 311u 0 321u 100u 391u 100u 401u 3m)

.control
set num_threads=1
set xtrtol=7
save v(vout) v(ready) v(en)
tran 50n 491u 0 200n
meas tran vfinal avg v(vout) from=221u to=291u
let band = abs(v(vout) - vfinal) - 0.01*vfinal
meas tran tsettle when band=0 cross=last from=1u to=291u
meas tran tready when v(ready)=0.9 rise=1
meas tran vbefore avg v(vout) from=361u to=391u
meas tran vlow min v(vout) from=391u to=491u
let startup = (tsettle - 1.05u)*1e6
let ready_time = (tready - 1.05u)*1e6
let undershoot = (vbefore - vlow)*1e3
echo "startup_us = $&startup"
echo "ready_us = $&ready_time"
echo "vout_eco_v = $&vfinal"
echo "vout_normal_v = $&vbefore"
echo "undershoot_mv = $&undershoot"
wrdata {data} v(vout) v(ready) v(en)
.endc
.end
"""


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    for name in ("aurel_ctrl_xspice.spice", "aurel_ldo_xspice.spice"):
        if not (ROOT / "build" / "spice" / name).exists():
            sys.exit(f"build/spice/{name} is missing: run make first")
    OUT.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f".include {ROOT / 'spice' / (c + '.spice')}" for c in CELLS)

    # The bench fixtures include their files from the project's root, which ngspice takes
    # from NGSPICE_INPUT_DIR (a sourcepath in .spiceinit failed in a clone under /tmp), and
    # the kit's init keeps the models' parameter checks as signoff runs them.
    spinit = (kit / "libs.tech" / "ngspice" / "spinit").read_text()
    (OUT / ".spiceinit").write_text(spinit)
    data = OUT / "demo.dat"
    deck = OUT / "demo.sp"
    deck.write_text(DECK.format(kit=kit, includes=includes, data=data))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=OUT, timeout=600,
                         env=dict(os.environ, NGSPICE_INPUT_DIR=str(ROOT)))
    (OUT / "demo.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    wanted = ["startup_us", "ready_us", "vout_eco_v", "vout_normal_v", "undershoot_mv"]
    missing = [w for w in wanted if w not in figures]
    if run.returncode or missing or not data.exists():
        sys.exit(f"the demo run failed (missing {missing}); see {OUT / 'demo.log'}")
    print("netlist: schematic of every block, the amplifier (aurel_ea) included; tt, 27 C, VIN 1.8 V")
    for name in wanted:
        print(f"{name} = {float(figures[name]):.4g}")
    plot(np.loadtxt(data), OUT / "demo.png")
    print(f"plot: {OUT / 'demo.png'} (schematic, tt, this run)")


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = table[:, 0] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(time_us, table[:, 1], label="VOUT")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(-0.1, 1.5)
    top.grid(True)
    bottom.plot(time_us, table[:, 5], label="EN")
    bottom.plot(time_us, table[:, 3], label="READY")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right")
    bottom.grid(True)
    top.set_title("AUREL at tt: eco start-up, normal 0.1 to 3 mA step at 391 us")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
