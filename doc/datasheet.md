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
at X behind a damping resistor Rx (34 kOhm in eco, 10 kOhm in normal at light load and about
2 kOhm at 3 mA), and the 100 pF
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
| CLK | input | 0 to VIN, 100 kHz, 50% duty | chopping clock and the logic's clock, which held low or high holds the chopper in phase A or B |
| EN | input | 0 to VIN | high enables, low turns every block off |
| RANGE | input | 0 to VIN | low selects eco, high selects normal |
| READY | output | 0 to VIN | high 24 clock periods after the bias runs, low while EN is low or VIN or VREF is too low |

The top level is `.subckt aurel_ldo VIN VSS VOUT VREF CLK EN RANGE READY` in
spice/aurel_ldo.spice. Every testbench drives VREF through 10 kOhm with 2 pF to ground, CLK
through 1 kOhm with 10 ns edges, and EN and RANGE through 1 kOhm with 100 ns edges.

## Operation

When EN rises, the bias core starts and raises bias_ok once it runs, VIN is above about
1.29 V and VREF is above about 0.5 V. Until then the clock driver, the amplifier and the
driver are held off and the pass gate sits at VIN, so VOUT is never charged with the loop out
of control. The logic releases its reset on bias_ok through a two-flop synchroniser clocked by
the chopper clock. It then holds the bias at normal strength (boost) for 12 clock periods, so
an eco start-up runs at the normal range's currents and crossover, and raises READY after 24
periods. In the start-up run at tt below, at no load, VOUT was within 1% 45.3 us after EN and
READY rose after 255.0 us.

The start-up rows are read at no load. With 200 uA (6 kOhm at VOUT) VOUT was within 1% 135.2 us
after EN at tt and ss_cold and 140.1 us at ff_hot, still inside 200 us, because it leaves the 1%
band for a moment when boost ends (16 mV for 0.15 us at ss_cold) and, at ff_hot, at the clock
edges while boost is on. READY still rose at least 114.9 us after that. At ff_hot the first rise
after EN overshoots before the loop takes over, by 101.4 mV at no load against the project's
60 mV, and the peak depends on when EN rises within a clock period: 75.3, 96.0 and 65.1 mV for
EN at 12.5, 15 and 17.5 us instead of 10 us. These loaded and shifted runs are copies of the
startup bench outside the project, on 165f09a with aurel_ea and aurel_fb extracted.

In eco the bias currents are a fifth of normal's, the amplifier's sinks and mirror run on one
leg of five, and the output sees only the divider's 1.2 uA as its own load. In normal every
leg is switched in, Rx drops to 10 kOhm and an NMOS across its normal leg, whose gate is on X,
takes it lower as the load grows, and a 10 uA bleeder is added at VOUT. The loop crosses over
at about 9 kHz in eco and 40 kHz in normal at tt (the loop plots below). The phase margin is
smallest at the top of the rail, where the pass device is out of dropout: 47.7 deg in eco at
ss_cold and 56.8 deg in normal at ff_hot, both at 1.95 V.

The chopper swaps the amplifier's inputs, its folding nodes and its mirror at every CLK edge,
so the offset of the pair, the sinks and the mirror is moved to 100 kHz and filtered by the
loop. What is left at VOUT is a ripple at the chopping frequency, and the residual error from
the unchopped cascodes and from the chopping itself.

## Figures

The tables below come from the clean-clone `.ci/run` of commit d76f7aa on 2026-12-25, which
runs the whole sign-off. Every figure is the worst over the row's corners, supplies and
mismatch samples, and the margin is its distance from the row's limit, negative where the
limit is missed. The limits are the specification's, except for the rows that
signoff/aurel.toml adds of its own (release peak, start-up overshoot, normal ripple, range
change, overload and the READY and logic counts). The corners are tt (27 C, 1.8 V),
ss_cold (-40 C, 1.45 V) and ff_hot (85 C, 1.95 V), and rows with mismatch run 30 samples at
each of them. In the Netlist column, "extracted ea, fb" means that aurel_ea and aurel_fb were
simulated from their extracted layouts and every other block from its schematic. In the
regulator's benches the amplifier's extracted netlist has every coupling under 1 fF moved to
ground at both ends. "extracted" alone means that every block of the project in the bench came
from its layout, "schematic" that no drawn block was in the bench, and "model" marks
rows of the Python model (model/aurel_model.py), whose parameters come from block simulations
of the extracted amplifier and divider in the same run. The tables are written by
scripts/datasheet.py between the marker comments, from the run's spec/values.csv and
spec/table.md (`make datasheet SIGNOFF_RUN=FOLDER SIGNOFF_SOURCE=TEXT`, where FOLDER holds the
run's aurel, aurel_ea and aurel_fb folders, by default build/signoff after `make signoff`). The
rest of this document is hand-written.

<!-- datasheet ranges: begin -->
Generated by scripts/datasheet.py from the clean-clone .ci/run of commit d76f7aa.

| Parameter | Eco | Normal | Limit | Netlist |
|---|---|---|---|---|
| Load current | 0 to 200 uA | 0 to 3 mA | | design |
| Quiescent current at no load, tt | 3.97 uA at tt, met by 2.03 uA | 21.55 uA at tt, met by 8.449 uA | eco at most 6 uA, normal at most 30 uA | extracted ea, fb |
| Output error, chopper running, 100 uA, \|mean\| + 3 sigma over 30 samples | not specified | 7.323 mV at ff_hot, 1.95 V, missed by 1.323 mV, pending | at least -6, at most 6 mV | extracted ea, fb |
| Output error, chopper held in phase A, 100 uA, mean plus or minus 3 sigma over 30 samples (stretch) | not specified | -24.65 mV at ss_cold, 1.45 V, no limit | none | extracted ea, fb |
| Output error at 1 mA, tt | not specified | 0.339 mV at tt, met by 5.661 mV | at least -6, at most 6 mV | extracted ea, fb |
| Worst settled output error, no load to full load | 9.891 mV at ff_hot, met by 2.109 mV, either range | 9.891 mV at ff_hot, met by 2.109 mV, either range | at most 12 mV | extracted ea, fb |
| Output at 1.45 V input and 3 mA (dropout) | not specified | 1.199 V at tt, 1.45 V, met by 0.01082 V | at least 1.188 V | extracted ea, fb |
| Undershoot, 0.1 to 3 mA in 10 us | not specified | 139.1 mV at ss_cold, met by 40.94 mV | at most 180 mV | extracted ea, fb |
| Peak VOUT rise after a load release | 184.6 mV at ff_hot, missed by 4.614 mV, pending, either range | 184.6 mV at ff_hot, missed by 4.614 mV, pending, either range | at most 180 mV | extracted ea, fb |
| Ripple, peak-to-peak (eco 50 uA over 30 samples, normal 3 mA) | 17 mV at ff_hot, sample 9, missed by 1.995 mV, pending | 19.77 mV at ff_hot, missed by 4.769 mV, pending | at most 15 mV | extracted ea, fb |
| Phase margin, chopper held in either phase, 10 uA to full load | 47.71 deg at ss_cold, phase B, 1.95 V, met by 2.71 deg | 56.82 deg at ff_hot, phase B, 1.95 V, met by 11.82 deg | at least 45 deg | extracted ea, fb |
| Start-up from EN to within 1%, at no load | 66.23 us at ss_cold, met by 133.8 us | not specified | at most 200 us | extracted ea, fb |
| Overshoot during start-up, at no load | 101.4 mV at ff_hot, missed by 41.38 mV, pending | not specified | at most 60 mV | extracted ea, fb |
| Output noise, 10 Hz to 100 kHz (stretch) | 147.5 uV at ff_hot, missed by 87.49 uV | not specified | at most 60 uV | model |
| VOUT excursion on a RANGE change under 100 uA, either way | 56.74 mV at ff_hot, met by 3.263 mV, either range | 56.74 mV at ff_hot, met by 3.263 mV, either range | at most 60 mV | extracted ea, fb |
| Recovery from an overload (eco 2 mA, normal 20 mA, 20 us) | 100 us at ss_cold, met by 100 us, either range | 100 us at ss_cold, met by 100 us, either range | at most 200 us | extracted ea, fb |

<!-- datasheet ranges: end -->

In this run the chopped output error reached 7.32 mV (|mean| + 3 sigma) at ff_hot and 1.95 V,
where the mean alone is 4.06 mV, and 5.87 mV at ff_hot and 1.45 V. Eco ripple was above 15 mV
in one sample of 90 (17.0 mV at ff_hot, sample 9), and the normal ripple at 3 mA read 19.8 mV
at ff_hot. These three, the release peak (184.6 mV at ff_hot, the release clamp's chatter)
and the start-up overshoot (101.4 mV at ff_hot, see Operation) are open in signoff/pending
with their measured causes. At ff_hot the amplifier's
diode-side PMOS cascode sits in triode, because the replica's drop that sets the mirror's
headroom grows with temperature while the low-Vt mirror's gate drive falls
(doc/failures/ea-cascode-triode-ff-hot.md). The eco ripple is the chopped offset's ramp in the
mismatch tail (doc/failures/ea-eco-ripple-offset-ramp.md). The model's output noise, 136 to
147 uV at the three corners, misses the stretch goal of 60 uV.

### Output error over mismatch

The output error is read in normal range at 100 uA, with the chopper running and, for
comparison, held in phase A. The table gives the mean and sigma of each corner and supply over
30 samples, and |mean| + 3 sigma as the worst. The specification's limit applies to the chopped
figure only.

<!-- datasheet error: begin -->
Generated by scripts/datasheet.py from the clean-clone .ci/run of commit d76f7aa.

| Corner and supply | Chopped mean (mV) | Chopped sigma (mV) | Chopped worst (mV) | Held mean (mV) | Held sigma (mV) | Held worst (mV) |
|---|---|---|---|---|---|---|
| tt, 1.45 V | 0.0073 | 0.606 | 1.825 | -0.2789 | 7.449 | 22.63 |
| tt, 1.95 V | 0.7488 | 0.4877 | 2.212 | 0.0754 | 7.171 | 21.59 |
| ss_cold, 1.45 V | -0.6368 | 1.615 | 5.481 | -0.4777 | 8.057 | 24.65 |
| ss_cold, 1.95 V | 0.4235 | 0.4898 | 1.893 | -0.0063 | 7.603 | 22.81 |
| ff_hot, 1.45 V | 3.199 | 0.8903 | 5.869 | 0.9517 | 7.007 | 21.97 |
| ff_hot, 1.95 V | 4.061 | 1.087 | 7.323 | 1.236 | 6.804 | 21.65 |

<!-- datasheet error: end -->

### Start-up, supervision, logic and blocks

<!-- datasheet other: begin -->
Generated by scripts/datasheet.py from the clean-clone .ci/run of commit d76f7aa.

| Row | Figure | Limit | Margin | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|
| Model against transistors on each mismatch sample's output error (model) | 0.04628 mV | at most 1.5 mV | 1.454 | tt, sample 17 | model | met |
| Reference current within 10% of its final value after enable (transistors) | 2.874 us | at most 50 us | 47.13 | ss_cold | schematic | met |
| Reference current after a 1 ms supply ramp with enable tied high, over its value after an enable step (transistors) | 1 | at least 0.9, at most 1.1 | 0.1 | tt | schematic | met |
| Control logic: self-checking RTL bench against its reference model, failures | 0 | at most 0 | 0 | tt | RTL and gate netlist (Icarus) | met |
| Control logic: outputs unknown after reset in Icarus | 0 | at most 0 | 0 | tt | RTL and gate netlist (Icarus) | met |
| Control logic: worst setup slack at the slow and fast libraries with a 5% derate | 994 ns | at least 0 ns | 994 | tt | routed logic (OpenROAD) | met |
| Control logic: worst hold slack at the slow and fast libraries with a 5% derate | 0.1673 ns | at least 0 ns | 0.1673 | tt | routed logic (OpenROAD) | met |
| Control logic: routing and DRC violations after the flow | 0 | at most 0 | 0 | tt | routed logic (OpenROAD) | met |
| Peak-to-peak VOUT ripple at the chopping frequency, eco at 50 uA, from the errors held in each phase (model) | 0.001162 mV | at most 15 mV | 15 | ss_cold | model | met |
| boost falls 12 clock periods after the synchroniser releases, logic as transistors on aurel_clk and aurel_bias | 12 periods | at least 11.5, at most 12.5 periods | 0.4999 | ss_cold | schematic | met |
| READY rises 24 clock periods after the synchroniser releases, logic as transistors on aurel_clk and aurel_bias | 24 periods | at least 23.5, at most 24.5 periods | 0.5 | tt | schematic | met |
| READY after VOUT enters 1% on a 1 ms supply ramp with EN tied high, eco, 50 uA (transistors) | 118.2 us | at least 0 us | 118.2 | ff_hot | extracted ea, fb | met |
| READY falls in a 50 us dip of VIN to 1.1 V and rises again after VOUT is back within 1% (transistors) | 118.4 us | at least 0 us | 118.4 | ff_hot | extracted ea, fb | met |
| READY after VOUT enters 1% when VREF arrives 200 us after EN (transistors) | 118.4 us | at least 0 us | 118.4 | ff_hot | extracted ea, fb | met |
| Residual input offset of the chopped error amplifier alone, mean and 3 sigma over mismatch, chopper running, averaged over whole chopping periods (extracted) | 3.632 mV | at least -0.5, at most 0.5 mV | -3.132 | ff_hot | extracted ea | missed, pending |
| Output error caused by the divider ratio alone, 1.2 V times (0.5 over the ratio FB/VOUT, minus 1), mean and 3 sigma over mismatch (extracted) | -1.467 mV | at least -2, at most 2 mV | 0.5327 | tt | extracted | met |

<!-- datasheet other: end -->

The amplifier's own offset row (ea_offset, in signoff/aurel_ea.toml) read 3.63 mV at ff_hot as
|mean| + 3 sigma (mean 2.06, sigma 0.52 mV), -2.87 mV at ss_cold and 0.79 mV at tt, against
0.5 mV, and is open in signoff/pending. Its ff_hot mean comes from the same cascode in triode.
The bench reads from 160 us and gives no figure while its level still drifts: in the run of
6584197 two ss_cold samples, read from 80 us, were still slewing. The logic's rows come from
the Icarus bench on the RTL and the gate netlist, and from the OpenROAD flow at the slow and
fast libraries; the logic as transistors is counted by ctrl_count above.

## Plots

Every plot below is written by `make datasheet` (scripts/datasheet_plots.py) on commit
9f88f24, whose circuits and benches are those of d76f7aa. The target
first runs each bench once at tt on one core, for example `signoff sim signoff/aurel.toml
startup --corner tt -j 1 --out build/datasheet/startup`, and each plot's footer names its run.
In all of them aurel_ea and aurel_fb are simulated from their extracted layouts and the other
blocks from their schematics.

![eco start-up at tt](datasheet_startup.png)

Eco start-up at tt, from the startup bench (`signoff sim signoff/aurel.toml startup --corner tt
-j 1 --out build/datasheet/startup`), extracted ea, fb. EN rises at 10 us, and VOUT is within
1% of its final level 45.3 us later. The small step near 150 us is the end of boost.

![load step at tt](datasheet_loadstep.png)

Normal-range load steps to 3 mA with a 10 us edge at tt, extracted ea, fb. The blue trace is the
undershoot row's step from 0.1 mA (`signoff sim signoff/aurel.toml loadstep --corner tt -j 1
--out build/datasheet/loadstep`), and the orange trace the same step from no load (`signoff sim
bench/datasheet.toml loadstep_none --corner tt -j 1 --out build/datasheet/loadstep_none`),
which no row of the specification covers.

![eco loop gain at tt](datasheet_loop_eco.png)

![normal loop gain at tt](datasheet_loop_normal.png)

Loop gain and phase at tt and 1.8 V with the chopper held in phase A, at each load of the loop bench
(`signoff sim signoff/aurel.toml loop --corner tt --at phase=0 --at vdd=1.8 -j 1 --out build/datasheet/loop`),
extracted ea, fb. Solid lines break the loop at FB and show the main loop, which crosses over
at about 9.4 kHz in eco and 41.6 kHz in normal. Dashed lines break it at CMP and show the
local loop that Cc closes through the cascode and the driver. Its margin is the
smaller one at every load, and it sets the phase margin rows. The phase is continuous from
10 Hz, so a curve can sit one turn above another (normal, 10 uA).

![eco ripple](datasheet_ripple.png)

Eco ripple at 50 uA. The waveform on the left is one run at tt without mismatch (`signoff sim
signoff/aurel.toml ripple --corner tt --samples 0 -j 1 --out build/datasheet/ripple`), over the
three chopping periods that the bench reads, extracted ea, fb. Most of the ripple comes with
mismatch, so the right side gives the figure of each of the 30 samples at each corner from
the clean-clone .ci/run of commit d76f7aa (values.csv of the ripple row), against the
specification's 15 mV.

![output error over mismatch](datasheet_error.png)

Output error of every sample in normal range at 100 uA, chopped and held in phase A, at each
corner and supply, from the error and error_held runs of the clean-clone .ci/run of commit
d76f7aa (each run's own log), extracted ea, fb. The dashed lines are the specification's limits, which apply to |mean| + 3
sigma of the chopped samples.

| aurel_ea | aurel_fb |
|---|---|
| ![aurel_ea](layout_aurel_ea.png) | ![aurel_fb](layout_aurel_fb.png) |

The two drawn blocks, rendered by `make plots` (layout/plot.py) from the GDS that make builds
on commit 9f88f24.

![eco output noise density](datasheet_noise.png)

Output noise density at VOUT in eco range at tt, sample 1, from the model bench of the
clean-clone .ci/run of commit d76f7aa (noise_density.csv of that run). It is the model's
estimate from .noise on the extracted amplifier and divider with the chopper held in phase A:
the amplifier's 1/f noise is moved to the odd harmonics of 100 kHz, and 4kT/R is added across
every poly resistor, which .noise leaves silent. That sample integrates to 133.3 uV from 10 Hz
to 100 kHz without the chopping tone, against the stretch goal of 60 uV. Two features come
from the model's method, not from the circuit. Below about 23 Hz the fitted 1/f part is larger
than the held density, the model clamps the difference at zero and only the moved part is
left; in the run of cd2822f, filling that band at the curve's peak would have raised the
integral by 0.07 uV. The rise at the right edge is the moved 1/f noise close to the first chopping
harmonic, where the integral stops 10 Hz short of the tone.

## Integration notes

### Load steps

The undershoot row covers steps from 0.1 mA. Keep at least 0.1 mA on VOUT in normal range
before a fast step towards 3 mA. From no load the pass device carries only the divider's
1.2 uA and the 10 uA bleeder, and at tt VOUT fell 286.2 mV within the first microsecond of
a 10 us edge, against 109.1 mV from 0.1 mA in the same set of runs. The step from no load
was run at tt only. Steps in eco were not measured beyond the settled levels that the regulate
bench reads.

A load release lifts VOUT until the loop and the driver's release clamp take the pass
current back. The release row (eco 200 uA to none, normal 3 mA to 0.1 mA and to none, each
over 10 us) read 187.4 mV at ff_hot against the project's 180 mV and is still open
(doc/failures/drv-release-chatter.md). Faster releases were not measured.

### VREF

VREF must be above about 0.5 V before the regulator will start. Below that the reference
monitor in aurel_bias holds bias_ok low, so the amplifier, the clock driver and the driver
stay off, the pass gate stays at VIN and READY stays low. The monitor's falling threshold was
0.434 V at ff_hot, 0.471 V at tt and 0.518 V at ss_cold on the bias block's own bench
(doc/failures/bias-supply-monitor-headroom.md). In the supply bench VREF arrives 200 us after
EN, and the regulator starts when it does. READY then rose at least 118.4 us after VOUT was
within 1% (ff_hot). A dip of VREF below the threshold drops bias_ok and restarts the
regulator from off, which has not been simulated. The output error excludes the reference's
own error.

### CLK

The logic counts the chopper clock, so CLK must run for the start-up to finish. If CLK is
stopped from enable, the synchroniser never releases, boost stays high (normal-range bias
currents, still regulating) and READY stays low (rtl/aurel_ctrl.sv). This case has not been
simulated with the whole regulator. Once READY is high the counter's clock is gated, so a
clock that stops later leaves READY and boost as they are. The chopper then stays in phase A
(CLK low) or B (CLK high), and the output error is that of the held amplifier. The error_held
bench stops CLK low at 160 us, after boost has fallen, and its figures are in the output
error table above. The phase margin rows hold the chopper in either phase. Only 100 kHz has
been simulated.

### READY

READY is timed, not sensed. It rises 24 clock periods after the synchroniser releases, and the
start-up row guarantees that VOUT is within 1% by then at no load (with 200 uA see Operation). The ctrl_count bench reads 12 periods
to the end of boost and 24 to READY at every corner, and in the start-up run at tt READY rose
209.3 us after VOUT was within 1%. READY falls whenever bias_ok falls, which happens with EN
low, with VIN below about 1.25 V or with VREF below about 0.5 V. In the supply bench READY
stays low on a 1 ms VIN ramp with EN tied high until VOUT is within 1%, falls in a 50 us dip
of VIN to 1.1 V, and rises again only after VOUT has recovered. The margins of those three
cases are in the table above.

### RANGE changes under load

RANGE can change under load. Under 100 uA the largest excursion of VOUT was 57.3 mV at ff_hot,
either way, against the project's 60 mV, which leaves little margin. Other loads were not
measured. Eco's range ends at 200 uA, so the load must be at or below that before RANGE falls.

### Overloads

After an overload that pulls VOUT to ground the regulator comes back by itself. After 20 mA
for 20 us in normal at 1 mA, and 2 mA for 20 us in eco at 50 uA, VOUT was back within 1% at
most 100 us after the overload ended (ss_cold). Longer or larger overloads were not measured.

## Not measured

The following have no figure yet:

- load steps in eco, steps from no load at corners other than tt, and releases faster than
  10 us
- a start-up with CLK stopped and a dip of VREF below its threshold, on the whole regulator
- chopping clocks other than 100 kHz
- RANGE changes at loads other than 100 uA
