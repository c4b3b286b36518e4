# aurel_bias: bias lines that glided behind the amplifier's legs on a range change

In the clean-clone CI run of 600fa75, range_change read 129.9 mV at tt and ff_hot and 118.2 mV
at ss_cold (drawn amplifier extracted) against 60 mV. The amplifier side of the story is in
ea-range-change-cascode-lag.md. The amplifier's legs switch with strong within nanoseconds,
while vbp, vcn and vbn each moved to their new level through their own diode and its 2 pF.
A rerun of the tt deck that saved the lines shows how long that took:

| Line | Eco level | Normal level | Eco to normal | Normal to eco |
|---|---|---|---|---|
| vbp | 0.764 V | 0.640 V | 80% in 0.5 us | 70% in 1 us |
| vbn | 0.585 V | 0.680 V | 65% in 0.5 us | 75% in 1 us |
| vcn | 0.817 V | 0.895 V | 80% in 1.5 us | 30% in 2 us, 95% in 20 us |

In that run VOUT fell 70 mV within 0.2 us of RANGE rising, and rose 129 mV 1.3 us after it
fell, with the release clamp firing and G swinging to VIN.

## Fix

Each of the three lines now switches between two levels that stay biased in both ranges.
The eco level is one unit into the old diode. The normal level is one unit into five unit
diodes in series, which sits at five times the density. Each level carries 2 pF, so the
line's own gate load (about a tenth of that on vbp and vcn, and a quarter on vbn with the
driver's bleeder) lands it within a tenth to a quarter of its step, and the rest settles
in under a microsecond. vcp, which the amplifier no longer uses, is unchanged.

Three details mattered:

- The line switches are low-Vt transmission gates. Standard devices were both off at
  ss_cold and 1.45 V with vbn at 0.64 V, and vbn then took 10 us to follow (84 mV at
  ss_cold).
- One unit charges a normal level's 2 pF from the rail in about 40 us at ss_cold, and the
  start-up took 179.5 us there instead of 155 us (startup, ss_cold).
- Help that ended when okr rose fixed the start-up time but not the start. The core's first
  surge charged vcn's normal level 110 mV above its final value, one unit took tens of
  microseconds to bring it back, and the amplifier woke with its NMOS cascodes high: VOUT
  reached 1.87 V (startup, ff_hot, 656 mV of overshoot, where 29.7 mV is the CI figure).

So while boost holds strong, four more units join each normal level and its stack (with Rcn
for vcn) is shorted down to one device. During start-up the lines are then driven as before,
five units through one diode, and the levels are split only once boost ends.

The quiescent current grows by three units in eco and falls by nine in normal.

## Results

`signoff sim signoff/aurel.toml range_change --corner CORNER` (aurel_ea and aurel_fb extracted):

| Corner | Eco to normal | Normal to eco | Before (CI run of 600fa75) |
|---|---|---|---|
| tt | 23.2 mV | 30.1 mV | 129.9 mV |
| ss_cold | 28.0 mV | 19.8 mV | 118.2 mV |
| ff_hot | 20.7 mV | 51.5 mV | 129.9 mV |

At ff_hot, halving the step moved the figure by 0.01 mV and reltol 1e-5 by under 0.01 mV
(signoff/converge/halfstep.toml and reltol.toml).

At ff_hot the change to eco still lifts VOUT by 51 mV within 0.6 us, while X and G hardly
move. The lines are at their eco levels within 50 ns, and normal has fallen in about 0.5 us.
What is left is the driver's 10 uA bleeder, whose current follows vbn and which leaves with
normal, a release of a tenth of the bench's load within half a microsecond. The same ff_hot
deck rerun in ngspice with the bleeder's switch held off read 20.7 and 22.6 mV.

A slower fall of normal on one unit of current, with vbn held at its normal level until
normal was down, made it worse (93.4 mV at ff_hot, 35.4 mV at tt), so it was not kept.

## Start-up

The boost end no longer moves VOUT, so VOUT stays within 1% from its first entry, and the
start-up time falls (`signoff sim signoff/aurel.toml startup`):

| Corner | startup_us | overshoot_mv | CI run of 600fa75 |
|---|---|---|---|
| tt | 46.1 us | 19.3 mV | |
| ss_cold | 67.0 us | 9.9 mV | 155.2 us |
| ff_hot | 37.6 us | 47.6 mV | 29.7 mV |

The overshoot at ff_hot grew from 29.7 to 47.6 mV against the row's 60 mV. A rerun of that
deck in ngspice with the lines saved (it read 55.1 mV) had the lines at their old levels when
bias_ok rose (vcn 0.926 V against 0.914 V, vbp 0.854 V against 0.847 V), and VOUT rising
faster than before while the amplifier's own lines (vbn_l, vcp_l) settled. The cause was
not found.
