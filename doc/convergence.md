# Convergence and settling of the chopped benches

Every figure here is from the schematic. The row benches run the logic as XSPICE gates with
`set xtrtol=7`. error, error_held, dropout and startup run at ngspice's default tolerances
with a 200 ns maximum step, and ripple, loadstep and regulate at reltol 1e-4 with a 100 ns
step. We check each bench once at tt and at ss_cold against two tighter runs: reltol ten
times tighter, and separately a halved maximum step. A bench counts as converged when each
of the two moves every figure by less than a tenth of its margin to the limit. Benches with
mismatch rows use their first two samples, and error_held, which has no limit, is held to a
tenth of output_error's 6 mV.

The tighter runs use two small configurations that include signoff/aurel.toml and change one
setting each. signoff/converge/reltol.toml adds `reltol=1e-4` to every deck and sets the
variable tightreltol, which takes the decks that set 1e-4 themselves to 1e-5.
signoff/converge/halfstep.toml sets the variable halfstep, which every row deck reads to
halve its maximum step, and signoff/converge/both.toml does both, which we used to choose
the settings. The commands, for each bench and corner (the second round wrote to
/tmp/bench/conv2):

```
signoff sim signoff/aurel.toml BENCH --corner CORNER -j 2 --out /tmp/bench/conv/base/BENCH_CORNER
signoff sim signoff/converge/reltol.toml BENCH --corner CORNER -j 2 --out /tmp/bench/conv/reltol/BENCH_CORNER
signoff sim signoff/converge/halfstep.toml BENCH --corner CORNER -j 2 --out /tmp/bench/conv/halfstep/BENCH_CORNER
```

with `--samples 2 --at vdd=1.45` added for error and error_held and `--samples 2` for ripple.

## Settling

Every settled bench starts from the regulator off (bench/started.inc, see
doc/failures/ldo-false-operating-point.md) and enables it at 1 us. The loop's time constant at
ss_cold is about 8 us in normal and 30 us in eco, so levels are read five time constants or
more after the last disturbance.

| Bench | Range | Last disturbance | Read window |
|---|---|---|---|
| error, error_held | normal | load ramp ends at 85 us | 130 to 170 us |
| dropout | normal | 3 mA ramp ends at 85 us | 260 to 300 us |
| loadstep | normal | 0.1 mA ramp ends at 85 us | 130 to 160 us before the step |
| ripple | eco | boost ends at 136 us | 300 to 330 us |
| startup | eco | boost ends at 145 us | final level 320 to 360 us |
| regulate | eco, then normal | each 10 us load edge | last 20 us of each level, 150 us (eco) or 50 us (normal) after the edge |

error, error_held and dropout also print settle_drift_mv, the change of the level between the
two halves of the window. It stayed within 0.25 mV in every run at tt and ss_cold once the
dropout window had moved.

## Results

The first round ran every bench at ngspice's default reltol (1e-3). error, error_held,
dropout and startup passed. ripple, loadstep and regulate did not, so they now set reltol to
1e-4 in their control blocks (regulate also takes a 100 ns step), and the second round checks
those settings. For a deck that already sets 1e-4, signoff/converge/reltol.toml also sets the
variable tightreltol, which takes that deck to 1e-5.

First round, every deck at the default reltol:

FIRST_TABLE

ripple at ss_cold shows the false jumps: in sample 1 one clock edge (320 us) put a 7 mV spike
on VOUT where the other edges gave 3 mV, so the peak-to-peak read 10.4 mV. At reltol 1e-4 it
read 8.18 mV, and 8.18 mV again at 1e-4 with half the step.

Second round, ripple, loadstep and regulate at their new settings:

SECOND_TABLE

## What the read windows changed

Three figures of the first cut were read before the loop had settled.

- regulate read each eco level 50 us after its edge, under two time constants at ss_cold.
  With 150 us the worst level error at ss_cold is 1.05 mV (eco 200 uA reads -0.76 mV), where
  the first cut printed 18.9 mV. At tt a normal level read 60 us after the change from eco to
  normal gave -14.1 mV with 92 mV peak-to-peak, and 0.82 mV once read 160 us after it. The
  range change has its own row, so regulate now reads normal's first level 160 us after it.
- dropout at ss_cold and 1.45 V read 1.1933 V over 130 to 170 us, still rising by 10 mV
  between the window's halves, because the amplifier works near the top of its swing there.
  The window now starts 175 us after the 3 mA step.
- error_held gets the same window as error, 45 us after the load ramp.
