# Benches: the off-state operating point lands on a false divider solution

In the clean-clone CI run of c3876de, 16 of 180 error runs and 9 of 90 ripple runs gave no
value. ngspice stopped on a too small time step at xldo.xbias.rbn (the RANGE and boost gate of
the range select) or at xldo.p2b, just after the first clock edge at 5 us. Neither node is
at fault. Every run that stopped had started from a false operating point.

We reran the error row at tt and 1.95 V over 30 samples (schematic, extracted aurel_fb):

```
signoff sim signoff/aurel.toml error --corner tt --samples 30 --at vdd=1.95 -j 2 --out /tmp/bench/e1
```

Six runs failed. Samples 8, 14, 23 and 29 stopped at 5.01 us, and their initial solutions
were the same in each:

| Start | VOUT | FB | divider nodes | VREF pin |
|---|---|---|---|---|
| samples 8, 14, 23, 29 | -2.06 to -2.35 V | 512 to 675 V | down to -3400 V | 0.87 to 0.91 V |
| every other sample | 7 mV | 3.5 mV | 0 to 7 mV | 0.60 V |

The bias and clock nodes sat at their correct off levels in both. Samples 12 and 15 started
correctly, but the search printed `out of range for ^` from the body expression of a
res_xhigh_po segment on the way, and signoff counts that as a failed run. At ss_cold and
1.45 V, six of 30 runs (samples 5, 12, 13, 17, 21, 29) failed on the same overflow, and
ripple at tt, sample 1, started with FB at 725 V and stopped at p2b.

The cause is the search, not the circuit. With VIN up and EN low, ngspice's direct Newton
search needs 380 to 940 iterations against its limit of 100 (tt, 1.95 V, sample 8 reached the
true off state in 942 when allowed). X's park, a stack of twelve long PMOS into a diode
replica, is the slow part: with X held at its off level the search took 41 iterations.
ngspice then falls back to gmin stepping, and the res_xhigh_po body resistance, which falls as
the voltage across it rises, lets the divider run off to hundreds of volts. Nodesets on VOUT,
FB, G and X put 10 of the 13 failing decks right, but not the other three. With VIN at zero
the search still needed gmin stepping, and two of the 13 decks printed the overflow there too.

## Fix

error, error_held and ripple include bench/divider_off.inc, which holds VOUT, FB and the
eighteen divider taps at 0 V by `.ic` through the operating point and releases them when the
transient starts. The off state has them within 10 mV of that (VOUT 7 mV at tt and 1.95 V), so
the search can no longer take the divider away, and the rest of the circuit still finds its own
off state, X's park included. All 13 failing decks then started with VOUT and FB at 0, X at
0.375 V (tt) or 0.44 V (ss_cold), VREF at 0.6 V and G at VIN, and ran to 10 us, past the
first clock edge, with no error or overflow (most of them still needed gmin stepping). A run
that stops short now prints no figure, because a failed measure keeps its old value.

We first tried to skip the operating point: VIN, VREF and RANGE ramped from zero over 0.5 us
and the run started from all nodes at zero (`uic`). The same trap then met the transient. At
tt and 1.95 V, in samples 5 and 21, one 46 ns step during the ramp put VOUT at -1.9 V and
+2.7 V, where the divider then held it. At ss_cold and 1.45 V, samples 11 and 19 stopped at
the first clock edge.

The same runs showed that error's window of 130 to 170 us was not settled at ss_cold and
1.45 V. Boost falls there at about 150 us and moves VOUT by up to 5 mV for 40 us (sample 17
read 1.7 mV of drift across the window). error now runs to 250 us, reads 210 to 250 us, and
gives no figure if boost is still high at 160 us.

## Runs

With both changes, on the bench branch (schematic, extracted aurel_fb, 30 samples each):

```
signoff sim signoff/aurel.toml error --corner tt --samples 30 --at vdd=1.95 -j 2 --out /tmp/bench/f_err_tt
signoff sim signoff/aurel.toml error --corner ss_cold --samples 30 --at vdd=1.45 -j 2 --out /tmp/bench/f_err_ss
signoff sim signoff/aurel.toml ripple --corner tt --samples 30 -j 2 --out /tmp/bench/f_rip_tt
```

| Bench | Corner | Runs with a value | Figures | VOUT |
|---|---|---|---|---|
| error | tt, 1.95 V | 30 of 30 | -0.47 to 1.76 mV, mean minus and plus 3 sigma -1.02 and 2.07 mV | 1.1995 to 1.2018 V |
| error | ss_cold, 1.45 V | 30 of 30 | -2.11 to 1.52 mV, mean minus and plus 3 sigma -3.11 and 2.26 mV | 1.1979 to 1.2015 V |
| ripple | tt | 30 of 30 | 0.33 to 10.41 mV (sample 29) | 1.1993 to 1.2014 V |

error's settle drift stayed within 0.14 mV in all 60 runs, and no sample left the regulator
off. In the new window at ss_cold and 1.45 V, samples 1 and 2 moved by at most 0.10 mV at
reltol 1e-4 and 0.04 mV with half the step (signoff/converge/reltol.toml and halfstep.toml).

The other four supplies and corners of output_error gave a value in every run as well:

| Corner | Runs with a value | Mean minus and plus 3 sigma |
|---|---|---|
| tt, 1.45 V | 30 of 30 | -1.78 and 1.85 mV |
| ss_cold, 1.95 V | 30 of 30 | -1.37 and 2.07 mV |
| ff_hot, 1.45 V | 30 of 30 | -0.81 and 2.33 mV |
| ff_hot, 1.95 V | 30 of 30 | -0.42 and 2.47 mV |

These ran to /tmp/bench/g_err_tt145, /tmp/bench/g_err_ss195 and /tmp/bench/g_err_ff with the
same command.
