# Convergence and settling of the chopped benches

Every figure here is from the schematic. The row benches run the logic as XSPICE gates with
`set xtrtol=7`, except startup, which sets trtol to 1. error, error_held, dropout and supply
run at ngspice's default tolerances with a 200 ns maximum step, and ripple, loadstep,
regulate and startup at reltol 1e-4 with a 100 ns step. We check each bench once at tt and at ss_cold against two tighter runs: reltol ten
times tighter, and separately a halved maximum step. A bench counts as converged when each
of the two moves every figure by less than a tenth of its margin to the limit. Benches with
mismatch rows use their first two samples, and error_held, which has no limit, is held to a
tenth of output_error's 6 mV. error, error_held, ripple and ea_offset solve with ngspice's KLU
solver (`option klu`). It gives the same figures as the default sparse solver in less CPU
time, for example 60.3 s against 76.9 s for ripple at ss_cold, sample 1.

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
| error | normal | boost falls at 145 us at ss_cold, and the run checks it is low at 160 us | 200 to 220 us |
| error_held | normal | clock held in phase A from 160 us, once boost has fallen | 200 to 210 us |
| dropout | normal | 3 mA ramp ends at 85 us | 260 to 300 us |
| loadstep | normal | 0.1 mA ramp ends at 85 us | 130 to 160 us before the step |
| ripple | eco | boost ends at 136 us | each whole period from 247.5 to 277.5 us |
| startup | eco | boost ends at 145 us | final level 320 to 360 us |
| regulate | eco, then normal | each 10 us load edge | last 20 us of each level, 150 us (eco) or 50 us (normal) after the edge |
| supply | eco | boost ends near 1.0 ms (ramp at ss_cold), 600 us (brown-out) and 350 us (late VREF) | 1.3 to 1.4 ms, 810 to 850 us and 520 to 560 us |
| ea_offset | amplifier alone, normal | enable at 1 us; in the clean-clone run of 6584197 two ss_cold samples still slewed at 100 us, and all 30 moved at most 35 uV between 140 to 160 and 160 to 180 us on 6c4030a | 160 to 180 us, no figure if the level moved 200 uV or more since 140 to 160 us |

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

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| error | tt | error_mv sample 1 | 1e-3 | 0.204 | 0.203 (-0.001) | 0.222 (+0.018) | 0.58 | yes |
| error | tt | error_mv sample 2 | 1e-3 | -0.993 | -0.924 (+0.069) | -1.012 (-0.019) | 0.501 | yes |
| error | ss_cold | error_mv sample 1 | 1e-3 | -0.309 | -0.256 (+0.053) | -0.31 (-0.001) | 0.569 | yes |
| error | ss_cold | error_mv sample 2 | 1e-3 | -2.497 | -2.478 (+0.019) | -2.493 (+0.004) | 0.35 | yes |
| error_held | tt | error_mv sample 1 | 1e-3 | -19.67 | -19.67 (+0) | -19.67 (+0) | 0.6 | yes |
| error_held | tt | error_mv sample 2 | 1e-3 | 6.536 | 6.536 (+0) | 6.536 (+0) | 0.6 | yes |
| error_held | ss_cold | error_mv sample 1 | 1e-3 | -21.13 | -21.13 (+0) | -21.13 (+0) | 0.6 | yes |
| error_held | ss_cold | error_mv sample 2 | 1e-3 | 5.571 | 5.57 (-0.001) | 5.57 (-0.001) | 0.6 | yes |
| ripple | tt | ripple_mv sample 1 | 1e-3 | 8.551 | 8.142 (-0.409) | 8.557 (+0.006) | 0.645 | yes |
| ripple | tt | ripple_mv sample 2 | 1e-3 | 6.306 | 6.448 (+0.142) | 5.962 (-0.344) | 0.869 | yes |
| ripple | ss_cold | ripple_mv sample 1 | 1e-3 | 10.43 | 8.175 (-2.26) | 6.578 (-3.85) | 0.457 | no |
| ripple | ss_cold | ripple_mv sample 2 | 1e-3 | 7.863 | 7.728 (-0.135) | 9.146 (+1.28) | 0.714 | no |
| dropout | tt | vout_v | 1e-3 | 1.2 | 1.2 (+3e-05) | 1.2 (+0) | 0.00115 | yes |
| dropout | ss_cold | vout_v | 1e-3 | 1.199 | 1.199 (+1e-05) | 1.199 (+0) | 0.0011 | yes |
| loadstep | tt | undershoot_mv | 1e-3 | 121.6 | 121 (-0.592) | 121.4 (-0.206) | 5.84 | yes |
| loadstep | ss_cold | undershoot_mv | 1e-3 | 152.6 | 156.6 (+4.05) | 152.3 (-0.298) | 2.74 | no |
| startup | tt | overshoot_mv | 1e-3 | 16.38 | 16.53 (+0.145) | 16.4 (+0.013) | 4.36 | yes |
| startup | tt | startup_us | 1e-3 | 41.11 | 41.02 (-0.0932) | 41.11 (+0.0035) | 15.9 | yes |
| startup | ss_cold | overshoot_mv | 1e-3 | 7.292 | 7.4 (+0.108) | 7.288 (-0.004) | 5.27 | yes |
| startup | ss_cold | startup_us | 1e-3 | 58.11 | 57.98 (-0.125) | 58.08 (-0.0235) | 14.2 | yes |
| regulate | tt | error_mv | 1e-3 | 0.461 | 0.469 (+0.008) | 0.462 (+0.001) | 0.554 | yes |
| regulate | tt | release_peak_mv | 1e-3 | 153.7 | 162.9 (+9.22) | 160.9 (+7.21) | 2.63 | no |
| regulate | tt | worst_mv | 1e-3 | 0.818 | 0.82 (+0.002) | 0.815 (-0.003) | 1.12 | yes |
| regulate | ss_cold | error_mv | 1e-3 | -0.686 | -0.673 (+0.013) | -0.69 (-0.004) | 0.531 | yes |
| regulate | ss_cold | release_peak_mv | 1e-3 | 120.7 | 118.3 (-2.42) | 111.2 (-9.5) | 5.93 | no |
| regulate | ss_cold | worst_mv | 1e-3 | 1.05 | 1.036 (-0.014) | 1.049 (-0.001) | 1.09 | yes |

ripple at ss_cold shows the false jumps: in sample 1 one clock edge (320 us) put a 7 mV spike
on VOUT where the other edges gave 3 mV, so the peak-to-peak read 10.4 mV. At reltol 1e-4 it
read 8.18 mV, and 8.18 mV again at 1e-4 with half the step.

Second round, ripple, loadstep and regulate at their new settings:

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| ripple | tt | ripple_mv sample 1 | 1e-4 | 8.142 | 8.158 (+0.016) | 8.127 (-0.015) | 0.686 | yes |
| ripple | tt | ripple_mv sample 2 | 1e-4 | 6.448 | 6.43 (-0.018) | 6.451 (+0.003) | 0.855 | yes |
| ripple | ss_cold | ripple_mv sample 1 | 1e-4 | 8.175 | 8.164 (-0.011) | 8.18 (+0.005) | 0.682 | yes |
| ripple | ss_cold | ripple_mv sample 2 | 1e-4 | 7.728 | 7.817 (+0.089) | 7.749 (+0.021) | 0.727 | yes |
| loadstep | tt | undershoot_mv | 1e-4 | 121 | 121.4 (+0.32) | 121.1 (+0.029) | 5.9 | yes |
| loadstep | ss_cold | undershoot_mv | 1e-4 | 156.6 | 157.3 (+0.636) | 157.4 (+0.812) | 2.34 | yes |
| regulate | tt | error_mv | 1e-4 | 0.469 | 0.468 (-0.001) | 0.468 (-0.001) | 0.553 | yes |
| regulate | tt | release_peak_mv | 1e-4 | 169.6 | 169.7 (+0.104) | 159.6 (-9.99) | 1.04 | no |
| regulate | tt | worst_mv | 1e-4 | 0.82 | 0.821 (+0.001) | 0.821 (+0.001) | 1.12 | yes |
| regulate | ss_cold | error_mv | 1e-4 | -0.673 | -0.671 (+0.002) | -0.674 (-0.001) | 0.533 | yes |
| regulate | ss_cold | release_peak_mv | 1e-4 | 119.2 | 120.7 (+1.5) | 118.9 (-0.321) | 6.08 | yes |
| regulate | ss_cold | worst_mv | 1e-4 | 1.037 | 1.035 (-0.002) | 1.036 (-0.001) | 1.1 | yes |

ripple, loadstep and regulate's level figures are converged at these settings. regulate's
release peak at tt is not. The peak comes from the normal release (3 mA to 0.1 mA, 1240 to
1250 us): as the load ramp ends, VOUT, X and G oscillate at about 3 MHz for 1.5 us, VOUT
swinging between about +160 and -110 mV around its level, and then settle within 10 us.
The largest swing of that burst depends on where the time points fall, so the peak reads
169.6 mV at 100 ns, 169.7 mV at reltol 1e-5 and 159.6 mV at 50 ns. A rerun of the same deck
that saved aurel_drv's trigger nodes shows the release clamp firing and letting go about
six times in that 1.5 us. Its trigger t swings between 0 and 1.8 V, and G follows it
between 1.05 V and VIN, so VOUT falls as low as 133 mV under its level. Before the release
the clamp stays quiet (u above 1.70 V). The chattering clamp, not the numerics, is what needs
fixing, and until it is gone release_peak carries about 10 mV of numerical spread at tt.

Third round, after the helpers' branches merged (ea_offset moved to a start from EN low and a
40 us shorter run, ripple_normal and overload onto the shared started fixture). ea_offset runs the
extracted amplifier (signoff/aurel_ea.toml, with signoff/converge/ea_reltol.toml and
ea_halfstep.toml for the tighter runs), at the default reltol, so its tighter run is 1e-4. The
others run with the extracted divider and the schematic of the other blocks. Runs in
/tmp/me/conv, on commit bd9d468.

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| ea_offset | tt | offset_mv sample 1 | 1e-3 | 0.4641 | 0.4738 (+0.0097) | 0.4636 (-0.0004) | 0.05 | yes |
| ea_offset | tt | offset_mv sample 2 | 1e-3 | 0.1453 | 0.1445 (-0.0008) | 0.1505 (+0.0051) | 0.05 | yes |
| ea_offset | ss_cold | offset_mv sample 1 | 1e-3 | 0.0249 | 0.0448 (+0.0199) | 0.0242 (-0.0007) | 0.05 | yes |
| ea_offset | ss_cold | offset_mv sample 2 | 1e-3 | -0.8265 | -0.8130 (+0.0135) | -0.8265 (+0) | 0.05 | yes |
| ripple_normal | tt | vout_pp_mv | 1e-4 | 2.538 | 3.229 (+0.691) | 3.134 (+0.596) | 1.25 | yes |
| ripple_normal | ss_cold | vout_pp_mv | 1e-4 | 7.355 | 7.494 (+0.139) | 7.342 (-0.013) | 0.76 | yes |
| overload | tt | recovery_us | 1e-4 | 50 | 50 (+0) | 50 (+0) | 15 | yes |
| overload | ss_cold | recovery_us | 1e-4 | 110 | 110 (+0) | 110 (+0) | 9 | yes |
| range_change | tt | excursion_mv | 1e-4 | 128.5 | 128.5 (-0.035) | 127.6 (-0.899) | none (missed) | yes, moves under 1 mV |
| range_change | ss_cold | excursion_mv | 1e-4 | 118.2 | 119.2 (+1.05) | 119.0 (+0.864) | none (missed) | yes, moves under 1.1 mV |
| ripple | tt | ripple_mv sample 1 | 1e-4 | 2.349 | 2.332 (-0.017) | 2.325 (-0.024) | 1.27 | yes |
| ripple | tt | ripple_mv sample 2 | 1e-4 | 3.694 | 3.685 (-0.009) | 3.702 (+0.008) | 1.13 | yes |
| ripple | ss_cold | ripple_mv sample 1 | 1e-4 | 2.316 | 2.325 (+0.009) | 2.328 (+0.012) | 1.27 | yes |
| ripple | ss_cold | ripple_mv sample 2 | 1e-4 | 3.694 | 3.71 (+0.016) | 3.728 (+0.034) | 1.13 | yes |

ripple was run after it moved to its per-period window and the extracted amplifier, with the
regulator's other rows on the same commit (runs in /tmp/me/conv2), and range_change with the
extracted amplifier and the driver's level trigger (runs in /tmp/me/conv3). range_change misses
its 60 mV, so it has no margin to compare with, and its moves of about 1 mV are small beside the
miss.
Once aurel_bias's lines switched between two biased levels (commit f53204f), range_change
read 51.5 mV at ff_hot and moved by 0.01 mV at half the step and by under 0.01 mV at reltol
1e-5, against a tenth of its 8.5 mV margin.


ea_offset's margin is taken against the row's 0.5 mV, since its samples sit on both sides of it.
At ss_cold sample 2 the average of 40 to 80 us still differs by 2.1 mV from that of 80 to 120
us (drift_uv), and the 80 to 120 us figure equals the one the earlier 200 us run read over 150
to 200 us (-0.82 mV), so the window is settled. overload reads its recovery in whole chopping
periods, which is why the three runs agree exactly.

Fourth round, after error, error_held and ea_offset moved to shorter windows and the four
sampled benches to the KLU solver (runs in /tmp/bench/conv, on the bench branch after 283e73e,
with the commands above and `signoff/aurel_ea.toml`, `ea_reltol.toml` and `ea_halfstep.toml`
for ea_offset). error and error_held ran at 1.45 V.

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| error | tt | error_mv sample 1 | 1e-3 | -0.374 | -0.374 (+0) | -0.374 (+0) | 0.563 | yes |
| error | tt | error_mv sample 2 | 1e-3 | -0.525 | -0.484 (+0.041) | -0.524 (+0.001) | 0.548 | yes |
| error | ss_cold | error_mv sample 1 | 1e-3 | -0.87 | -0.843 (+0.027) | -0.87 (+0) | 0.513 | yes |
| error | ss_cold | error_mv sample 2 | 1e-3 | -2.06 | -2.058 (+0.002) | -2.099 (-0.039) | 0.394 | yes |
| error_held | tt | error_mv sample 1 | 1e-3 | -5.71 | -5.71 (+0) | -5.71 (+0) | 0.6 | yes |
| error_held | tt | error_mv sample 2 | 1e-3 | 1.803 | 1.803 (+0) | 1.803 (+0) | 0.6 | yes |
| error_held | ss_cold | error_mv sample 1 | 1e-3 | -5.649 | -5.649 (+0) | -5.649 (+0) | 0.6 | yes |
| error_held | ss_cold | error_mv sample 2 | 1e-3 | 0.597 | 0.597 (+0) | 0.597 (+0) | 0.6 | yes |
| ripple | tt | ripple_mv sample 1 | 1e-4 | 2.343 | 2.328 (-0.015) | 2.325 (-0.018) | 1.27 | yes |
| ripple | tt | ripple_mv sample 2 | 1e-4 | 3.703 | 3.703 (+0) | 3.698 (-0.005) | 1.13 | yes |
| ripple | ss_cold | ripple_mv sample 1 | 1e-4 | 2.326 | 2.326 (+0) | 2.328 (+0.002) | 1.27 | yes |
| ripple | ss_cold | ripple_mv sample 2 | 1e-4 | 3.708 | 3.707 (-0.001) | 3.715 (+0.007) | 1.13 | yes |
| ea_offset | tt | offset_mv sample 1 | 1e-3 | 0.4636 | 0.4734 (+0.0097) | 0.4632 (-0.0004) | 0.05 | yes |
| ea_offset | tt | offset_mv sample 2 | 1e-3 | 0.1453 | 0.1440 (-0.0013) | 0.1490 (+0.0037) | 0.05 | yes |
| ea_offset | ss_cold | offset_mv sample 1 | 1e-3 | 0.0246 | 0.0444 (+0.0199) | 0.0238 (-0.0008) | 0.05 | yes |
| ea_offset | ss_cold | offset_mv sample 2 | 1e-3 | -0.8287 | -0.8137 (+0.0150) | -0.8287 (+0) | 0.05 | yes |

The same four samples at ss_cold and 1.45 V, before (283e73e, /tmp/bench/base) and after
(/tmp/bench/after), with `signoff sim CONFIG BENCH --corner ss_cold --samples 4 --at vdd=1.45 -j 2`:

| Bench | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Largest move | Bench time, -j 2 |
|---|---|---|---|---|---|---|
| error, before | -0.869 | -2.06 | -5.019 | 1.059 | | 53 s |
| error, after | -0.87 | -2.06 | -5.023 | 1.061 | 0.004 mV | 43 s |
| error_held, before | -5.649 | 0.598 | -13.719 | -1.434 | | 54 s |
| error_held, after | -5.649 | 0.597 | -13.719 | -1.431 | 0.003 mV | 42 s |
| ripple, before | 2.326 | 3.708 | 3.981 | 3.238 | | 170 s |
| ripple, after | 2.326 | 3.708 | 3.963 | 3.24 | 0.018 mV | 132 s |
| ea_offset, before | 0.0249 | -0.8265 | -2.1654 | 0.5183 | | 43 s |
| ea_offset, after | 0.0246 | -0.8287 | -2.1682 | 0.5155 | 0.0028 mV | 21 s |

The bench times were taken on a machine shared with other runs, so the CPU times of single
runs side by side in the README are the better comparison. Boost fell at 145.04 us in all four
error runs, 55 us before the window.

Fifth round, ea_offset alone after its window moved to 160 to 180 us (extracted amplifier, on
4fc2c7a, with `signoff/aurel_ea.toml`, `ea_reltol.toml` and `ea_halfstep.toml` and
`--samples 2`, runs in /tmp/me/conv):

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| ea_offset | tt | offset_mv sample 1 | 1e-3 | 0.3548 | 0.3619 (+0.0070) | 0.3553 (+0.0005) | 0.05 | yes |
| ea_offset | tt | offset_mv sample 2 | 1e-3 | 0.2265 | 0.2331 (+0.0066) | 0.2311 (+0.0046) | 0.05 | yes |
| ea_offset | ss_cold | offset_mv sample 1 | 1e-3 | -0.5644 | -0.5518 (+0.0127) | -0.5605 (+0.0040) | 0.05 | yes |
| ea_offset | ss_cold | offset_mv sample 2 | 1e-3 | -0.8197 | -0.7969 (+0.0228) | -0.8196 (+0.0001) | 0.05 | yes |

drift_uv, the move between the last two 20 us windows, stayed within 14 uV in these twelve runs.

Sixth round, startup after its overshoot at ff_hot was found unconverged. The first rise after
EN peaks about 6 us after EN, and at trtol 7 with a 200 ns step the run stepped over that peak.
The deck now runs at trtol 1 (`set xtrtol=1`), reltol 1e-4 and a 100 ns step, and was checked
at all three corners with the deck as it is now, on 165f09a with aurel_ea and aurel_fb extracted (runs in /tmp/runs/su_aurel,
su_halfstep and su_reltol). At ff_hot the old settings read 40.38 mV, trtol 1 with a 100 ns step
at the default reltol 96.48 mV, and trtol 1 with a 50 ns step 99.53 mV. The overshoot misses the
project's 60 mV at ff_hot, so its margin is taken against that limit.

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| startup | tt | overshoot_mv | 1e-4 | 19.52 | 19.53 (+0.001) | 19.52 (+0) | 4.05 | yes |
| startup | tt | startup_us | 1e-4 | 45.30 | 45.30 (-0.003) | 45.30 (-0.001) | 15.5 | yes |
| startup | ss_cold | overshoot_mv | 1e-4 | 9.786 | 9.785 (-0.001) | 9.786 (+0) | 5.02 | yes |
| startup | ss_cold | startup_us | 1e-4 | 66.23 | 66.23 (+0.001) | 66.23 (+0.001) | 13.4 | yes |
| startup | ff_hot | overshoot_mv | 1e-4 | 101.38 | 101.55 (+0.17) | 101.33 (-0.05) | 4.14 | yes |
| startup | ff_hot | startup_us | 1e-4 | 39.97 | 39.97 (+0) | 39.97 (+0) | 16.0 | yes |

## Time points at a clock edge

A clock edge costs about 30 accepted time points at the default reltol and about 100 at
1e-4, against 50 or 100 for the rest of the period at the step limit. A chopped period of
error takes about 540 Newton iterations, four times as many as 10 us with the clock held. We saved every node of
aurel_clk around one rising edge of ripple (ss_cold, sample 1, reltol 1e-4). The step is set
inside aurel_clk, not by the 10 ns source edge.

| Time after the source edge starts | Step | What moves |
|---|---|---|
| 0 to 8 ns | 0.6 to 2 ns | the source ramp and the Schmitt stack (sn_mid, sn_low) |
| 8 to 10.5 ns | 0.01 to 0.5 ns | the Schmitt snap (sel_a, sel_b), the latch (a_nor, a_int), and a restart at the source's corner at 10 ns |
| 10.5 to 27 ns | 0.1 to 1.7 ns | the long-channel delay stages (a_mid, a_late, b_int, b_mid, b_late) |
| 27 to 36 ns | 0.25 to 0.8 ns | the output buffers and the chopper switches (p1, p1b, p2, p2b) |
| 36 ns to 0.3 us | growing to the limit | the logic's clock buffer output (xctrl.n_00_) |

xctrl.n_00_ drives only the XSPICE input bridge and has almost no capacitance, so the
trapezoidal rule leaves it ringing by 20 to 45 mV around VIN at every step after each edge,
which slows the growth of the step for about 0.2 us. Damping it with `xmu=0.4` cut the points
of the ripple run by under 1%, so the benches keep the plain trapezoidal rule. Gear
integration took 13109 time points for the same run against 9923.

## The supply bench

supply moved from the transistor logic at reltol 1e-4 and trtol 1 to the XSPICE gates at the
default tolerances, so it was checked on its own with the same three runs (output folders
/tmp/bias/after2, /tmp/bias/conv/reltol and /tmp/bias/conv/halfstep). Each figure is READY's
time less the time VOUT last enters 1%, with a limit of at least 0 us.

| Bench | Corner | Figure | reltol | As set | reltol tighter | Half step | Tenth of margin | Converged |
|---|---|---|---|---|---|---|---|---|
| supply | tt | ramp_margin_us | 1e-3 | 116 | 116 (+0.022) | 116 (+0.002) | 11.6 | yes |
| supply | tt | brownout_margin_us | 1e-3 | 116.4 | 44.31 (-72.11) | 116.4 (-0.021) | 11.6 | no |
| supply | tt | vref_late_margin_us | 1e-3 | 116.4 | 116.3 (-0.039) | 116.3 (-0.018) | 11.6 | yes |
| supply | ss_cold | ramp_margin_us | 1e-3 | 116.8 | 116.9 (+0.114) | 116.7 (-0.081) | 11.7 | yes |
| supply | ss_cold | brownout_margin_us | 1e-3 | 116.7 | 116.9 (+0.142) | 116.6 (-0.091) | 11.7 | yes |
| supply | ss_cold | vref_late_margin_us | 1e-3 | 117 | 117 (+0.008) | 116.7 (-0.294) | 11.7 | yes |

The brown-out figure at tt and reltol 1e-4 is not a numerical spread. READY came back 85 us
after the dip instead of 255 us because one XSPICE gate was left high by a glitch shorter than
the difference between its rise and fall delays, and the count after the brown-out's reset
started at 16 (doc/failures/ctrl-xspice-stuck-gate.md). The transistor logic's settings
(reltol 1e-4, trtol 1) do not cure it, as a rerun of the case at tt with them brought READY
back at 635 us, so the deck runs at the default tolerances. The analog part of the bench is
converged. Which runs keep the wrong level cannot be told in advance, so the brown-out row
stays in doubt until the gates have equal rise and fall delays. With equal delays the same
tight run at tt brought READY back at 705 us, within one clock period of the 715 us above.
scripts/ctrl_to_xspice.py now writes those equal delays, and the reltol 1e-4 run at tt reads a
brown-out margin of 116.408 us (/tmp/me/sup_rel), 0.016 us from the deck at its own settings,
so the row is converged.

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
- error_held gets its window 45 us after the load ramp. error later moved to 210 to 250 us,
  because boost falls inside the old window at ss_cold and moved VOUT by up to 5 mV at 1.45 V
  (doc/failures/bench-off-state-operating-point.md). error_held held its clock from the start,
  so the logic never counted and boost stayed high; it now runs the clock until 160 us, holds it
  low from there, and reads 40 us after the clock stops.
