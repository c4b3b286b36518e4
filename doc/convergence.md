# Convergence and settling of the chopped benches

Every figure here is from the schematic. The chopped benches run ngspice at its default
tolerances with a maximum step of 200 ns (100 ns for ripple and loadstep), the logic as
XSPICE gates and `set xtrtol=7`. We check each bench once at tt and at ss_cold against two
tighter runs: reltol 1e-4, and separately a halved maximum step. A bench counts as converged
when each of the two moves every figure by less than a tenth of its margin to the limit.
Benches with mismatch rows use their first two samples.

The tighter runs use two small configurations that include signoff/aurel.toml and change one
setting each. signoff/converge/reltol.toml adds `reltol=1e-4` to every deck, and
signoff/converge/halfstep.toml sets the variable halfstep, which every row deck reads to
halve its maximum step. The commands, for each bench and corner:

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

The table is filled from the runs above (first two mismatch samples where the row has any).
A run that gave no figure shows a dash.

| Bench | Corner | Figure | Default | reltol 1e-4 | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|
| error | tt | error_mv sample 1 | 0.204 | 0.203 (-0.001) | - | 0.58 | not run in time |
| error | tt | error_mv sample 2 | -0.993 | -0.924 (+0.069) | - | 0.501 | not run in time |
| error | ss_cold | error_mv sample 1 | -0.309 | -0.256 (+0.053) | - | 0.569 | not run in time |
| error | ss_cold | error_mv sample 2 | -2.497 | -2.478 (+0.019) | - | 0.35 | not run in time |
| error_held | tt | error_mv sample 1 | -19.67 | -19.67 (+0) | - | 0.6 | not run in time |
| error_held | tt | error_mv sample 2 | 6.536 | 6.536 (+0) | - | 0.6 | not run in time |
| error_held | ss_cold | error_mv sample 1 | -21.13 | - | - | 0.6 | not run in time |
| error_held | ss_cold | error_mv sample 2 | 5.571 | - | - | 0.6 | not run in time |
| ripple | tt | ripple_mv sample 1 | 8.551 | 8.142 (-0.409) | - | 0.645 | not run in time |
| ripple | tt | ripple_mv sample 2 | 6.306 | 6.448 (+0.142) | - | 0.869 | not run in time |
| ripple | ss_cold | ripple_mv sample 1 | 10.43 | 8.175 (-2.26) | - | 0.457 | not run in time |
| ripple | ss_cold | ripple_mv sample 2 | 7.863 | 7.728 (-0.135) | - | 0.714 | not run in time |
| dropout | tt | vout_v | 1.2 | 1.2 (+3e-05) | - | 0.00115 | not run in time |
| dropout | ss_cold | vout_v | 1.199 | 1.199 (+1e-05) | - | 0.0011 | not run in time |
| loadstep | tt | undershoot_mv | 121.6 | 121 (-0.592) | - | 5.84 | not run in time |
| loadstep | ss_cold | undershoot_mv | 152.6 | 156.6 (+4.05) | - | 2.74 | not run in time |
| startup | tt | overshoot_mv | 16.38 | 16.53 (+0.145) | - | 4.36 | not run in time |
| startup | tt | startup_us | 41.11 | 41.02 (-0.0932) | - | 15.9 | not run in time |
| startup | ss_cold | overshoot_mv | 7.292 | 7.4 (+0.108) | - | 5.27 | not run in time |
| startup | ss_cold | startup_us | 58.11 | 57.98 (-0.125) | - | 14.2 | not run in time |
| regulate | tt | error_mv | 0.461 | 0.469 (+0.008) | - | 0.554 | not run in time |
| regulate | tt | release_peak_mv | 153.7 | 162.9 (+9.22) | - | 2.63 | not run in time |
| regulate | tt | worst_mv | 0.818 | 0.82 (+0.002) | - | 1.12 | not run in time |
| regulate | ss_cold | error_mv | -0.686 | - | - | 0.531 | not run in time |
| regulate | ss_cold | release_peak_mv | 120.7 | - | - | 5.93 | not run in time |
| regulate | ss_cold | worst_mv | 1.05 | - | - | 1.09 | not run in time |

The half-step runs and the rest of the reltol runs did not finish before this revision was
committed, so those rows are still open.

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
