# Local loop through Cc short of margin at full load at the top of the rail

With the locked phase-margin rows run at both ends of the rail, `signoff sim
signoff/aurel.toml loop --corner tt,ss_cold,ff_hot --at vdd=1.45,1.95 --at phase=0,1` on
c0f18ac (aurel_ea and aurel_fb extracted) read pm_normal 38.67 deg in phase A and 40.06 deg
in phase B at ss_cold and 1.95 V, against 45. Both were at 3 mA at the CMP break, crossing
at 7.7 and 7.5 MHz. The FB break read 87.7 deg there, and ss_cold at its own 1.45 V read 57.7
deg at worst. The crossing at ss, 27 C and 1.95 V (`make crossings CROSSINGS=loop` on
68ea853) read 40.13 and 41.35 deg.

## Cause

Above Cx's corner X sits on Rx, and above gmc/Cc the current into CMP is gmc times VOUT, so the
local loop has a flat gain of about G2 gmc Rx times VOUT's impedance. At 1.45 V the pass
device at 3 mA is near dropout, its output conductance loads VOUT and G2 is lower. At 1.95 V
it is well out of dropout, and with slow transistors the loop crosses near 7.5 MHz, where the
drawn amplifier's mirror path adds its lag (doc/failures/ea-layout-local-loop.md). G2 runs
from about 0.3 mS at 10 uA to 30 mS at 3 mA, so one fixed Rx cannot serve both ends.

Rerunning only the AC decks of the run above with the normal Rx leg changed (Rx carries no DC,
so the operating points stand) showed the trade at ss_cold and 1.95 V, phase A:

| Normal leg | 10 uA | 100 uA | 1 mA | 3 mA |
|---|---|---|---|---|
| 5.5 kOhm (as it was) | 56.3 | 58.4 | 63.3 | 38.7 |
| 3.7 kOhm | 52.2 | 50.9 | 68.1 | 65.7 |
| 2.8 kOhm | 50.0 | 46.3 | 66.4 | 74.8 |
| 1.8 kOhm | 47.5 | 41.1 | 60.8 | 75.6 |

At 100 uA the local loop crosses below the zero of Rx and Cx, so less Rx takes the zero's lead
away, while at 3 mA less Rx lowers the flat gain. ff_hot at 1.95 V already sat at 46.5 deg at
100 uA.

## Fix

An nfet_01v8 in parallel with the normal leg, its gate on X and its length the driver's
(0.5 um). Its overdrive is the driver's, so in strong inversion its conductance grows with
the driver's gm and G2 times Rx stays about constant with load and corner. It is off at light
load and carries no DC, since m sits at VSS. The normal leg went up to 14 kOhm (w=0.69 l=29,
narrower to fit the strips' length), which brings Rx to 10 kOhm at light load and the zero
back above the 100 uA crossing.

AC decks as above, worst of both phases over tt, ss_cold and ff_hot at 1.45 and 1.95 V: a
tracking device of w=4 with a 14 kOhm leg gave 56.7 deg at worst; w=1, 2 and 4 with the old
leg gave 46.2, 45.8 and 45.1 deg; w=4 alone, with no leg, 47.3 deg (ff_hot, 100 uA, where Rx
is then 34 kOhm); w=6 with the 14 kOhm leg 55.3 deg.

With the device drawn in aurel_fb and extracted, the loop bench with 300 uA and 2 mA added to
its loads (a copy outside the project) read pm_normal 56.82 deg at worst (ff_hot, 1.95 V,
100 uA, phase B), 65.0 deg at ss_cold and 1.95 V, and 58.9 to 59.7 deg at 300 uA at ff_hot.
pm_eco read 47.71 deg at worst (ss_cold, 1.95 V, 200 uA, phase B), against 48.02 deg before.
The same eco AC deck reads 47.85 deg with the tracking device taken out of the extracted netlist,
so the device and the longer leg that hang on m in eco cost about 0.3 deg there. The crossing at
ss, 27 C and 1.95 V (`make crossings CROSSINGS=loop` on 165f09a) read pm_normal 64.14 and 63.85
deg and pm_eco 47.38 and 45.95 deg, against 47.70 and 46.26 deg before.

The device alone, at the levels of X that this run settled at with 3 mA at 1.95 V, is 2.7, 2.1
and 3.4 kOhm at tt, ss_cold and ff_hot, and 26 to 55 kOhm at 100 uA, so the normal Rx is
about 10 kOhm at light load and about 2 kOhm at 3 mA.

One run of each transient row at tt, ss_cold and ff_hot with the new aurel_fb (`signoff sim
signoff/aurel.toml loadstep ripple_normal range_change overload startup dropout regulate
--corner tt,ss_cold,ff_hot`, both drawn blocks extracted) read undershoot 139.1 mV at ss_cold,
dropout 1.1988 V at tt, range_change 56.7 mV at ff_hot, overload recovery 100 us at ss_cold,
startup 67.1 us at ss_cold and function 9.891 mV at ff_hot, each as before. ripple_normal read
19.8 mV at ff_hot and release_peak 184.6 mV there, against 28.7 and 187.4 mV in the clean-clone
CI run of cd2822f; both stay open.
