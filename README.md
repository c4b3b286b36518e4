# AUREL

AUREL is a capless, always-on linear regulator IP for the always-on domain of a
power-management chip, on SKY130 with 1.8 V devices. It makes 1.2 V from a 1.45 to 1.95 V
rail from -40 to 85 C, with a chopper-stabilized folded-cascode error amplifier that draws a
few microamps, a 100 pF on-chip output capacitor and no external capacitor. The RANGE pin picks
eco (loads up to 200 uA) or normal (up to 3 mA). The 0.6 V reference and the 100 kHz chopping
clock come from outside.

```
                   VIN
                    |
  EN, RANGE --> aurel_bias --vbp vcp vcn vbn--+------------------+
        boost --^    | bias_ok, normal         |                  |
                     v                         v                  v
  VREF ------------------------------------> aurel_ea --X--> aurel_drv --G--> pass --+--> VOUT
  CLK --> aurel_clk --p1 p1b p2 p2b---------->  |  ^                                   |
              | p2                         CMP  |  | FB                                |
              v                                 v  |                                   |
  aurel_ctrl (bias_ok, p2) --> boost, READY   aurel_fb: divider, Cc, Cx + Rx, Cout <---+
```

The amplifier compares half of VOUT with VREF and drives an NMOS stage whose diode-connected
PMOS load mirrors 25 times into the pfet_01v8 pass device. Cc from VOUT into the amplifier's
cascode node CMP sets the crossover, and a grounded Cx with a range-switched series Rx at X
damps the local loop that Cc closes. The logic holds the bias at normal strength for 12 clock
periods after the bias runs, so eco start-up is fast, and raises READY after 24.

## Results

The amplifier (aurel_ea) and the divider with its capacitors (aurel_fb) are drawn by
layout/aurel_ea.py and layout/aurel_fb.py, and each has its own sign-off in
signoff/aurel_ea.toml and signoff/aurel_fb.toml on the extracted layout. The regulator's rows
in signoff/aurel.toml simulate the extracted aurel_fb and the schematic of the other blocks;
why aurel_ea is not yet extracted there is in signoff/pending. Limits are the
specification's, and rows still open are listed with their reasons in signoff/pending. The
Netlist column says whether a figure comes from the schematic or the extracted layout.

<!-- results: begin -->
<!-- results: end -->

What chopping buys, held against chopped output error at each corner and supply, is in
doc/chopping.md. Figures at the corner crossings are in doc/crossings.md, and the
convergence of every chopped bench in doc/convergence.md.

![start-up and load step at tt](doc/demo_tt.png)

The plot is written by `make demo` (scripts/demo.py, schematic, tt).

## Layout

| aurel_ea | aurel_fb |
|---|---|
| ![aurel_ea](doc/layout_aurel_ea.png) | ![aurel_fb](doc/layout_aurel_fb.png) |

The amplifier is drawn in rows from its schematic. The input pair is four quarters a side,
ABBA over BAAB with dummies, the chopper switches sit mirror-symmetric about the middle of
their row, and the sinks and mirror legs are interdigitated with dummies. Every terminal
rises on metal 1 into a channel above its row, and nets that leave the row climb metal 3
spines, with grounded shields between each side-a net and its side-b partner. The divider is
twenty equal res_xhigh_po segments interdigitated with a dummy at each end, inside one guard
ring with Rx and its switch, below the Cx, Cout and Cc MIM arrays. `make plots` renders both.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.45 to 1.95 V |
| VSS | ground | substrate and return |
| VOUT | output | 1.2 V, up to 200 uA (eco) or 3 mA (normal) |
| VREF | input | 0.6 V reference |
| CLK | input | 100 kHz chopping clock, 0 to VIN, which held low or high holds the chopper in phase A or B |
| EN | input | high enables, 0 to VIN |
| RANGE | input | low selects eco, high selects normal |
| READY | output | high 24 clock periods after the bias runs, low with EN low |

The top level is `.subckt aurel_ldo VIN VSS VOUT VREF CLK EN RANGE READY` in
spice/aurel_ldo.spice.

## Getting started

The project needs ngspice, Yosys, GNU make, Python 3 and the `signoff` command on the PATH,
and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the
benches at every corner and mismatch sample and judges each figure against the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make demo     # the regulator at tt: eco start-up, then a 0.1 to 3 mA step, figures and build/demo/demo.png
make check    # the project's own tests, the three sign-offs (aurel_ea, aurel_fb, aurel), then the open items
```

Both install the Python packages in requirements.txt and build the logic's netlists and the
layouts first. The layout scripts need KLayout's Python module; make uses $PYTHON_EXE for
them when it is set.

## Run times

In the regulator's row benches the logic runs as XSPICE gates, typed out by
scripts/ctrl_to_xspice.py from the same synthesized netlist as the transistor version, with
the tt delays of the kit's Liberty. Its port buffers stay transistors, so the analog blocks
drive and see real cells and the bridges sit inside the logic. The transistor netlist runs in
iq, from its state after READY at reltol 1e-4, and in ctrl_count, where aurel_clk and
aurel_bias drive it at every corner. Every settled bench starts from the regulator off and
enables it at 1 us (bench/started.inc).

One run of each bench at ss_cold, in CPU seconds on this machine (schematic):

| Bench | CPU s a run | Runs in the sign-off | CPU s in all |
|---|---|---|---|
| error | 6.1 | 180 | 1105 |
| error_held | 2.4 | 180 | 423 |
| ripple | 29.7 | 90 | 2669 |
| dropout | 13.8 | 3 | 41 |
| loadstep | 25.8 | 3 | 77 |
| startup | 12.4 | 3 | 37 |
| regulate | 134.3 | 3 | 403 |
| iq | 110.6 (tt) | 1 | 111 |
| ctrl_count | 88.5 | 3 | 266 |
| loop | 57.6 | 6 | 346 |

These add up to about 91 CPU-minutes, or about 12 minutes on 8 cores, before biasstart and
the fault's reruns of it. The drawn amplifier's own sign-off adds 90 ea_offset runs of about
36 CPU seconds each, and the range, overload and supply benches run at reltol 1e-4 over 750
us to 1.4 ms. A clean-clone `.ci/run` started at 10:03 on 2026-12-24 had finished the
aurel_ea and aurel_fb sign-offs by 10:16 and was still in the regulator's benches at 10:32
(31 minutes), so the whole check does not yet fit its 25 minutes on 8 cores. iq was timed at tt.
ripple, loadstep and regulate run at reltol 1e-4 (see doc/convergence.md), which roughly
doubles their time.

`make demo` took 29 s of wall time on one core (28 s of CPU), the logic as XSPICE gates.

## Layout of the project

| Folder | What it holds |
|---|---|
| spice/ | one hand-written subcircuit a block, and aurel_ldo, which wires them |
| rtl/ | aurel_ctrl, the start-up sequencer |
| scripts/ | synthesis, the gate netlist typed out as SPICE, the logic's settled state, the demo |
| bench/ | one ngspice deck a row of the specification, and block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own scripts and measurements, planted faults |
| layout/ | the layout scripts of aurel_ea and aurel_fb (klayout.db), run by make into build/layout |
| doc/ | the design review table, a note on each design failure met, convergence, chopping and crossings tables |

Block benches (bench/ea_*, clk_*, drv_*, fb_*, ctrl_tran) run one at a time with
`signoff sim bench/blocks.toml BENCH --corner tt`. The sign-off runs only the benches in
signoff/aurel.toml.
