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

No layout has been drawn yet, so every figure is from the schematic. Limits are the
specification's, and rows still open are listed with their reasons in signoff/pending.
All figures come from one run, the `signoff run signoff/aurel.toml` inside `make check` in a
clean clone on 2026-12-24 (schematic, every corner, 30 mismatch samples where the row asks).
A row marked not measured has no bench yet or lost a run; the pending list says which.

| Row | Limit | Worst figure | Status | Source |
|---|---|---|---|---|
| Output error, mean and 3 sigma over mismatch, chopper running, normal range, 100 uA, untrimmed | at least -6, at most 6 mV | - | not measured | - |
| Quiescent current at no load, eco range | at most 6 uA | 2.5372 uA (tt) | met | schematic |
| Quiescent current at no load, normal range | at most 30 uA | 16.365 uA (tt) | met | schematic |
| Output at 1.45 V input and 3 mA, normal range | at least 1.188 V | 1.1715 V (ss_cold vdd=1.45) | missed | schematic |
| Undershoot for a 0.1 to 3 mA load step with 10 us edges, normal range | at most 180 mV | 151.53 mV (ss_cold) | met | schematic |
| Peak-to-peak ripple at the chopping frequency over mismatch, eco range, 50 uA | at most 15 mV | - | not measured | - |
| Loop phase margin, chopper held in either phase, 10 to 200 uA, eco range | at least 45 deg | 63.816 deg (ff_hot phase=0) | met | schematic |
| Loop phase margin, chopper held in either phase, 10 uA to 3 mA, normal range | at least 45 deg | 55.145 deg (ff_hot phase=0) | met | schematic |
| Start-up from enable to within 1% of the final output, eco range | at most 200 us | 57.983 us (ss_cold) | met | schematic |
| Model against transistors on each mismatch sample's output error | at most 1.5 mV | - | not measured | - |
| Output error as output_error, with the chopper held in one phase | no limit mV | - | stretch, not built | - |
| Output noise, 10 Hz to 100 kHz without the chopping tone, eco range | at most 60 uV | - | stretch, not built | - |
| Output error at 1 mA, normal range, chopper running | at least -6, at most 6 mV | 0.462 mV (tt) | met | schematic |
| Worst output error from no load to each range's maximum, both ranges, chopper running | at most 12 mV | 18.857 mV (ss_cold) | missed | schematic |
| Reference current within 10% of its final value after enable | at most 50 us | 2.0469 us (ss_cold) | met | schematic |
| Reference current after a 1 ms supply ramp with enable tied high, over its value after an enable step | at least 0.9, at most 1.1  | 1.0001 (ss_cold) | met | schematic |
| Control logic: self-checking RTL bench against its reference model, failures | at most 0  | - | not measured | - |
| Control logic: outputs unknown after reset in Icarus | at most 0  | - | not measured | - |
| Control logic: worst setup slack at the slow and fast libraries with a 5% derate | at least 0 ns | - | not measured | - |
| Control logic: worst hold slack at the slow and fast libraries with a 5% derate | at least 0 ns | - | not measured | - |
| Control logic: routing and DRC violations after the flow | at most 0  | - | not measured | - |
| Peak VOUT rise after a release, eco 200 uA to none, normal 3 mA to 0.1 mA and to none, chopper running | at most 180 mV | 187.4 mV (ff_hot) | missed | schematic |
| Peak VOUT above its final level during start-up from enable, eco range | at most 60 mV | 28.273 mV (ff_hot) | met | schematic |

![start-up and load step at tt](doc/demo_tt.png)

The plot is written by `make demo` (scripts/demo.py, schematic, tt). It shows two faults that
no row catches yet and that are on the pending list: the change from eco to normal with the
load coming on dips VOUT to 0.84 V and rings for about 55 us, and at 3 mA VOUT carries about
51 mV peak-to-peak of spikes at the chopping edges.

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

Both install the Python packages in requirements.txt and build the logic's netlists first.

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
the fault's reruns of it, so the whole check fits its 25 minutes. iq was timed at tt.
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
| doc/ | the design review table and a note on each design failure met |

Block benches (bench/ea_*, clk_*, drv_*, fb_*, ctrl_tran) run one at a time with
`signoff sim bench/blocks.toml BENCH --corner tt`. The sign-off runs only the benches in
signoff/aurel.toml.
