# aurel_drv: the release clamp chatters on the normal release to no load

At the crossing ss, -40 C, 1.95 V, regulate read release_peak 274.7 mV (schematic), all of it
from the normal release of 3 mA to no load over 10 us (1400 to 1410 us). We reran that crossing
on 283e73e, with bench/regulate.sp saving G, X, VOUT, FB, CMP and the clamp's nodes for
this run only:

```
signoff sim bench/crossings.toml regulate --corner ss_cold --at vdd=1.95 --samples 0 -j 1 --out /tmp/amp/s2/reg_cross
```

The run gives the same figures as the crossing table, so the saves did not move it.

The clamp fires, and fires late. The loop follows the release well enough that VOUT rises at
only about 7 mV/us, which is just under the slope threshold. The sense node u therefore sags
slowly from 1.95 V and sits near the trigger inverter's threshold from about 1407 us. At this
supply u is more than 0.6 V below VIN from 1403.3 us on, so the G pull-up XMPU conducts long
before the inverter switches, and G creeps from 0.88 to 0.97 V while X is not pulled down. The
trigger t first passes half of VIN at 1407.5 us with VOUT 56 mV high, and stays only partly
high until 1408.9 us.

After that the clamp chatters. Each time it fires, G goes to VIN and the pass device turns off,
and the load still on the ramp pulls VOUT down at a few volts per microsecond. The slope sense
lets go, and G falls back to about 1.0 V because X has hardly moved. The X pull-down acts on X
alone, while Cx sits behind Rx, so in a pulse of 50 to 150 ns it removes little of Cx's charge
and X returns to its old level. With 0.3 to 0.4 mA in the pass device, VOUT rises at 2 to 4
V/us and fires the clamp again. It fired six times between 1407.5 and 1409.7 us. The fifth
firing (1409.22 to 1409.39 us) held G at VIN long enough for VOUT to reach 0.987 V (213 mV low). With FB below VREF,
the level qualifier held the clamp off. FB lags VOUT by about 100 ns through the divider, so
the qualifier released the clamp only when VOUT had reached 1.475 V. That is the 274.7 mV peak
at 1409.72 us. The level trigger switched at 1410.0 us, after the peak. The normal release to
0.1 mA at the same crossing shows the same start with four firings, peaking at 106 mV.

The size of the peak depends on where the chatter happens to stop. A shorter deck from the
same run folder (eco start-up, normal from 250 us, 3 mA released to none from 450 to 460 us)
chatters in the same way and reads:

| Deck change | Peak above 1.2 V |
|---|---|
| 100 ns maximum step, reltol 1e-4 (as regulate) | 114.5 mV |
| the same with method=gear | 103.0 mV |
| 10 ns maximum step | 202.5 mV |

We then ran the full crossing deck from the same folder in ngspice with one change to the clamp
at a time. Firings count the rises of t past half of VIN in each release window, and the low
is VOUT's lowest point there:

| Change in aurel_drv | Eco release | Normal 3 to 0.1 mA | Normal 3 mA to none |
|---|---|---|---|
| none (the crossing run) | 113.6 / 2 / 0 | 106.0 / 4 / -27 | 274.7 / 6 / -213 |
| XMPU driven from a second inverter on t, so G and X are pulled together | 129.1 / 6 / -64 | 235.0 / 6 / -1020 | 244.8 / 7 / -1031 |
| XMXS w=4 instead of w=1 | 113.6 / 2 / 0 | 263.3 / 5 / -216 | 180.2 / 6 / -583 |
| no G pull-up, X pull-down only | 125.5 / 5 / 0 | 164.1 / 11 / -353 | 126.1 / 47 / 0 |
| no clamp | 488.6 / 1 / -95 | 205.7 / 1 / 0 | 462.6 / 1 / 0 |

Each cell gives the peak above 1.2 V in mV, the firings, and the low against 1.2 V in mV.

Without the clamp the peaks reach 490 mV, so it is needed. Without the G pull-up every peak
is under 180 mV at this crossing, but the clamp still chatters and VOUT falls 353 mV below its
level in the release to 0.1 mA, which no row reads because regulate judges settled levels
and peaks only. None of these changes is kept.

The clamp needs a different action rather than new sizes. Either its correction of X must
reach Cx, so that G does not return to the loaded level when the clamp lets go, or it must act
in proportion to the slope instead of switching G between about 1.0 V and VIN. The level
qualifier also needs a faster view of VOUT than FB gives it. This is still open, with its
figures in signoff/pending under crossing-release-peak.

## Attempt: a clamp in proportion to the slope (not kept)

We then built a clamp that acts in proportion to the slope. Four copies of the sense diode sank
four times the sense current from a node p, and eight bias units sourced twice the sense bias
for each copy back into it, so p's diode carried four times the part of Cs's current above the
sense bias (nothing below about 8 mV/us of VOUT slope). From p one mirror pulled G up (1:4 in
normal, 1:16 in eco) and another pulled X down through an NMOS diode (1:32 in normal, 1:16 in
eco), so the charge taken from X stayed on Cx. The level trigger was removed, and the normal Cs
units were held at a copy of the sense diode in eco so that the change to normal did not kick
the sense. On short decks cut from the regulate runs it read, peak above 1.2 V and lowest point
against it:

| Case | Peak / low |
|---|---|
| ss, -40 C, 1.95 V (schematic), normal 3 to 0.1 mA | 77.2 / -0.4 mV |
| same, normal 3 mA to none | 98.6 / -0.8 mV |
| eco release at tt (both blocks extracted) | 137.4 / -0.5 mV |
| eco release at ff_hot (both blocks extracted) | 171.9 / -2.5 mV |

There was no trigger left to chatter. It was not kept: the startup bench at ff_hot (both blocks
extracted, one run) read an overshoot of 60.02 mV against the specification's 60 mV (47.6 mV
without the change), and the regulate, crossing, overload and range-change runs at the other
corners were not completed, so release_peak over corners was not measured with it. The
overshoot's cause was not diagnosed.
