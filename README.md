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

Figures from the schematic (no layout has been drawn yet), each at the run named in the last
column. Limits are the specification's. Rows still open are listed, with their reasons, in
signoff/pending.

RESULTS_TABLE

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
make check    # the project's own tests, then `signoff run signoff/aurel.toml`, then the open items
```

Both install the Python packages in requirements.txt and build the logic's netlist first.
The demo takes several minutes, because the logic runs as transistors with tight
tolerances. The whole check takes about half an hour on 8 cores.

## Layout of the project

| Folder | What it holds |
|---|---|
| spice/ | one hand-written subcircuit a block, and aurel_ldo, which wires them |
| rtl/ | aurel_ctrl, the start-up sequencer |
| scripts/ | synthesis, the gate netlist typed out as SPICE, the logic's settled state, the demo |
| bench/ | one ngspice deck a row of the specification, and block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own scripts and measurements, planted faults |
| doc/ | the design review table and a note on each design failure met |

Block benches (bench/ea_*, clk_*, drv_*, fb_*, ctrl_tran) run one at a time with
`signoff sim bench/blocks.toml BENCH --corner tt`. The sign-off runs only the benches in
signoff/aurel.toml.
