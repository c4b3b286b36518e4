# loop bench: the operating point was an unfinished start-up

After the bias gained its VIN and VREF monitors, the loop bench gave no margin at any
corner. Its operating point landed at VOUT -0.59 V, FB -0.29 V, every divider tap negative
and G at 1.65 V (tt, one run), and three starts (nodesets on the taps and the bias core, a
first operating point with VOUT forced to 1.2 V, loads that fade out below 50 mV) did not
move it.

## Cause

That state is no equilibrium of the circuit. With EN high, ngspice's operating-point search
fails on the four copies (dynamic gmin, true gmin and source stepping all fail), and ngspice
then falls back to its transient operating point. By default that runs the circuit for only
10 us from an unpowered start and keeps whatever state it reached, and the log shows only
"Transient op finished successfully". We took that operating point at tt, phase 0, with
`op` and `show` on the bench's own deck:

| Block | Node or device | Value | Meaning |
|---|---|---|---|
| bias | vn, bias_ok | 0.495 V, 1.798 V | core running and released |
| bias | vlow, rlow | 0 V, -4 mV | VIN and VREF monitors report good |
| amplifier | XFEED into vbn_l | 102 nA | sink bias current delivered |
| amplifier | XDL1 out of vbn_l | 32 pA | sink diode not yet conducting |
| amplifier | vbn_l, tail, fold_a | 0.255 V, 1.780 V, 1.780 V | sinks off, pair without current |
| driver | start-up blanking node a | 1.78 V | blanking still on |
| driver | X, G | 0.346 V, 1.652 V | pass device off |
| output | VOUT | -0.586 V | 10 uA ideal sinks pulling 100 pF down |

KCL does not hold at vbn_l, because the 102 nA is still charging its line capacitor. So the
amplifier had not yet started when the 10 us ran out, and in the meantime the ideal load
sinks had pulled VOUT below ground. The monitors and the bias were in their right states.
The earlier starts gave the same state, which fits the same fallback, but we did not rerun them.

The same copies enabled from EN low in a transient regulate at every load (VOUT 1.2001 to
1.2004 V at tt), so we found no second equilibrium that a powered product could sit in, and
the cells were not changed.

## Fix

The loop bench is now a command bench, scripts/loop_bench.py. At each corner and phase it
runs the four copies of bench/loop.inc from EN low through a start-up, with boost held to
150 us, eco loads of 10, 50 and 200 uA, then normal with 10 uA, 100 uA, 1 mA and 3 mA. Each
load is read once it has settled, and every node voltage at that time becomes a `.nodeset`
for bench/loop.sp, which takes the operating point and the AC sweeps for that load. The
double-injection maths is unchanged.

The run fails, and prints no margin, when any of these holds:

| Check | Limit |
|---|---|
| a copy not off at the start (G below VIN, or bias_ok high) | 50 mV, 0.1 V |
| VOUT of a copy off 1.2 V at a read time, or at the operating point | 50 mV |
| VOUT of a copy moving over the 20 us before a read | 1 mV |
| VOUT of a copy at the operating point against the start-up | 5 mV |
| G or X of copy 1 at the operating point against the start-up | 10 mV |
| the operating point falling back to the transient one | any |

The start-up runs at reltol 1e-4. At the default reltol one copy of four jumped 20 us into
the start-up to a false divider state, with a tap at 428 V and VOUT at 2.62 V (tt, phase 1),
which the bench then caught at the operating point. At ff_hot VOUT rests at 0.79 V with EN low
and no load, from the pass device's leakage, so the start is checked on G and bias_ok, not on
VOUT.

## Results

Run with `signoff sim signoff/aurel.toml loop --corner CORNER -j 2` at tt, ss_cold and ff_hot,
both phases (schematic, with the extracted aurel_fb):

Smallest margin over the loads, in degrees, with the crossover of the outer loop (FB break)
at its highest:

| Corner | pm_eco | pm_normal | FB break, eco / normal | CMP break, eco / normal | fc eco / normal |
|---|---|---|---|---|---|
| tt | 58.4 | 56.5 | 89.8 / 84.0 | 58.4 / 56.5 | 9.4 / 40.0 kHz |
| ss_cold | 60.7 | 69.9 | 90.3 / 85.1 | 60.7 / 69.9 | 5.8 / 26.3 kHz |
| ff_hot | 60.9 | 62.2 | 88.9 / 82.8 | 60.9 / 62.2 | 12.9 / 52.5 kHz |

Phases 0 and 1 gave the same figures to four digits at every corner. Without mismatch the
two held phases are mirror images of one amplifier, so this is expected. The smallest margins
come from the CMP break, at 200 uA in eco and at 3 mA in normal at tt. VOUT at the operating
points was 1.1970 to 1.2009 V over all copies, loads and corners, within 0.09 mV of the
start-up at each read. The earlier figures at phase 0 (eco 53.8, 58.3, 52.0 deg; normal 62.5,
65.3, 58.4 deg) came from the regulator before the bias and amplifier changes of that merge,
so they do not compare one for one.
