# AUREL datasheet

AUREL is a capless linear regulator for the always-on domain of a power-management chip. It
makes 1.2 V from a 1.45 to 1.95 V rail on SKY130 1.8 V devices, from -40 to 85 C, and needs
no external capacitor. The output is not trimmed. The 0.6 V reference (VREF) and the 100 kHz
chopping clock (CLK) come from outside, and the RANGE pin picks eco (up to 200 uA) or normal
(up to 3 mA).

A chopper-stabilized folded-cascode amplifier (aurel_ea) compares half of VOUT with VREF. Its
output X drives an NMOS stage whose diode-connected PMOS load mirrors 25 times into the
pfet_01v8 pass device (aurel_drv). The divider block (aurel_fb) holds the two 500 kOhm
res_xhigh_po legs, Cc (14.6 pF) from VOUT into the amplifier's cascode node CMP, Cx (20 pF)
at X behind a damping resistor Rx of 34 kOhm in eco and 4.8 kOhm in normal, and the 100 pF
output capacitor. The bias block (aurel_bias) scales every current in the amplifier with
RANGE, aurel_clk makes the non-overlapping chopper phases, and the start-up logic (aurel_ctrl)
counts CLK periods to end the start-up boost and to raise READY.

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| VIN | supply | 1.45 to 1.95 V | input rail, also the logic pins' high level |
| VSS | ground | 0 V | substrate and return |
| VOUT | output | 1.2 V | regulated output, 100 pF on chip |
| VREF | input | 0.6 V | reference, must be above about 0.5 V for the regulator to run |
| CLK | input | 0 to VIN, 100 kHz, 50% duty | chopping clock and the logic's clock; held low or high it holds the chopper in phase A or B |
| EN | input | 0 to VIN | high enables, low turns every block off |
| RANGE | input | 0 to VIN | low selects eco, high selects normal |
| READY | output | 0 to VIN | high 24 clock periods after the bias runs, low while EN is low or VIN or VREF is too low |

The top level is `.subckt aurel_ldo VIN VSS VOUT VREF CLK EN RANGE READY` in
spice/aurel_ldo.spice. Every testbench drives VREF through 10 kOhm with 2 pF to ground, CLK
through 1 kOhm with 10 ns edges, and EN and RANGE through 1 kOhm with 100 ns edges. READY
drives one inverter.

## Operation

When EN rises, the bias core starts and raises bias_ok once it runs, VIN is above about
1.29 V and VREF is above about 0.5 V. Until then the clock driver, the amplifier and the
driver are held off and the pass gate sits at VIN, so VOUT is never charged with the loop out
of control. The logic releases its reset on bias_ok through a two-flop synchroniser clocked by
the chopper clock. It then holds the bias at normal strength (boost) for 12 clock periods, so
an eco start-up runs at the normal range's currents and crossover, and raises READY after 24
periods. At 100 kHz READY rises about 240 us after bias_ok, well after VOUT has settled.

In eco the amplifier runs on one leg of each current source and the output sees only the
divider's 1.2 uA as its own load. In normal every leg is switched in, Rx drops to 4.8 kOhm and
a 10 uA bleeder is added at VOUT. The loop crosses over at about 9 kHz in eco and 40 kHz in
normal at tt (the loop plots below).

The chopper swaps the amplifier's inputs, its folding nodes and its mirror at every CLK edge,
so the offset of the pair, the sinks and the mirror is moved to 100 kHz and filtered by the
loop. What is left at VOUT is a ripple at the chopping frequency, and the residual error from
the unchopped cascodes and from the chopping itself.

## Figures

The tables below come from one run of the whole sign-off. Every figure is the worst over the
row's corners, supplies and mismatch samples, and the margin is its distance from the
specification's limit (negative where the limit is missed). The corners are tt (27 C, 1.8 V),
ss_cold (-40 C, 1.45 V) and ff_hot (85 C, 1.95 V), and rows with mismatch run 30 samples at
each of them. In the Netlist column, "extracted ea, fb" means that aurel_ea and aurel_fb were
simulated from their extracted layouts and every other block from its schematic. In the
regulator's benches the amplifier's extracted netlist has every coupling under 1 fF moved to
ground at both ends. "schematic" means that no drawn block was in the bench, and "model" marks
rows of the Python model, which is not built yet.

<!-- datasheet ranges: begin -->
<!-- datasheet ranges: end -->

### Output error over mismatch

The output error is read in normal range at 100 uA, with the chopper running and, for
comparison, held in phase A. The table gives the mean and sigma of each corner and supply over
30 samples, and |mean| + 3 sigma as the worst. The specification's limit applies to the chopped
figure only.

<!-- datasheet error: begin -->
<!-- datasheet error: end -->

### Start-up, supervision, logic and blocks

<!-- datasheet other: begin -->
<!-- datasheet other: end -->

## Plots

## Integration notes

### Load steps

### VREF

### CLK

### READY

### RANGE changes under load

### Overloads

## Not measured
