# aurel_ea: the diode-side PMOS cascode in triode at ff_hot

The clean-clone CI run of 6584197 missed two normal-range rows at ff_hot with the chopper
running: output_error 7.663 mV at 1.95 V (|mean| + 3 sigma, 30 samples; mean 4.31, sigma
1.10 mV) and ripple_normal 28.702 mV (tt 2.446, ss_cold 4.377 mV). The run of
600fa75 had read 3.80 mV, and the commit that lengthened the replica (doc/failures/ea-mirror-
headroom.md) 4.86 mV, for the same output_error point.

## Where it came from

ea_offset at ff_hot with 3 samples (extracted, `signoff sim signoff/aurel_ea.toml ea_offset
--corner ff_hot --samples 3 -j 1`) on the commits between 600fa75 and 6584197 read:

| Commit | What it changed | Chopped offset of the three samples, mV |
|---|---|---|
| 11af294 | Rx lowered | 0.49 to 1.24 |
| 12f598a | replica segments 920 to 994 um | 0.96 to 1.33 |
| f53204f | bias lines with eco and normal levels, without the longer replica | 0.73 to 1.56 |
| ea48a53 | both | 1.28 to 2.79 |

The same decks with no mismatch and the clock stopped in phase A read 0.400, 0.515, 0.637 and
0.817 mV (11af294, 12f598a, f53204f and 6c4030a, extracted). The new bias lines raised the
replica's current by 11 to 15% at ss_cold, tt and ff_hot, and the mirror legs' current by 4 to 5%
(schematic, no mismatch, 11af294 against 6c4030a), so the replica's drop grew by about 10% on top
of the longer segments.

## Cause

With the clock stopped and no mismatch, at ff_hot and 1.95 V on the schematic of 6c4030a, the
mirror legs have 0.464 V of gate drive and 0.40 to 0.52 V from source to drain (Vdsat 0.195 V).
The diode-side cascode XMPD is left 0.040 V against a Vdsat of 0.250 V: it is deep in triode.
Its drain is mgate, so CH3's switching at pcas_d reaches the mirror's gate through a few
kilohms, and the cascode's mismatch is no longer held off X. The two legs and XMPD share the
mirror's gate drive, Vsd(leg) + Vsd(XMPD) = Vsg(leg), and the replica's drop, a poly resistor
over a PTAT current, grows with temperature while the low-Vt legs' Vsg falls.

## Attempts

Each on a copy of 6c4030a with only the five replica segments changed, the layout redrawn and
extracted by `make all`:

| Replica segments | XMPD Vsd / Vdsat, ff_hot (V) | Legs Vsd / Vdsat, ss_cold 1.45 V (V) | output_error ff_hot 1.95 V | output_error ss_cold 1.45 V | ss_cold sample 3 | ripple_normal ff_hot (extracted) |
|---|---|---|---|---|---|---|
| 994 um (kept) | 0.040 / 0.250 | 0.232 / 0.098 | 5.28 mV | -2.33 mV | -1.46 mV | 28.70 mV |
| 850 um | 0.072 / 0.191 | 0.193 / 0.099 | 3.78 mV | -2.88 mV | -2.16 mV | 14.59 mV |
| 700 um | 0.137 / 0.159 | 0.147 / 0.101 | 2.67 mV | -4.80 mV | -3.88 mV | 5.75 mV |

The output_error columns are |mean| + 3 sigma over the same 8 samples on the schematic of
aurel_ea and aurel_fb (`signoff sim signoff/aurel.toml error --schematic --corner ff_hot --at
vdd=1.95 --samples 8 -j 2`, and the same at ss_cold and 1.45 V). The extracted runs of these
copies cannot be compared sample by sample: a redrawn layout numbers its devices anew, so each
sample is another draw. The extracted ea_offset at ff_hot read 0.60 to 0.62 mV with 700 um
against 1.28 to 2.78 mV with 994 um (3 samples), and at ss_cold sigma 0.66 mV (700 um) and
0.91 mV (850 um, 12 samples each) against 0.92 mV (994 um, 30 samples).

A shorter replica frees XMPD at ff_hot and takes the legs' room at ss_cold and 1.45 V, where
the extracted output_error already read -5.35 mV (mean -0.38, sigma 1.66) in the CI run of
6584197. No length serves both ends. A standard-Vt replica diode (XRPD as pfet_01v8, segments
of 300, 450 and 600 um, schematic, no mismatch) moved the wrong way: its threshold stands about
0.5 V above the low-Vt cascodes' with the body effect, the legs got 0.55 to 0.74 V at ff_hot and
XMPD 0.015 to 0.035 V, and at ss_cold the replica's current source was left 0.08 to 0.18 V.

The supply widens the gap. At ss_cold with no mismatch (schematic, clock running), going from
1.45 to 1.95 V raised the bias core's current by 10% and the vbp line's by 22 to 23%, the
replica's by 14% and the mirror legs' by 22%, and the legs' Vsd from 0.232 to 0.305 V. In the
core, Xm2's drain follows VIN (0.71 to 1.21 V) while Xm1's stays at its Vgs, and the copies
into the vbp line see the same. So the replica's drop is smallest at ss_cold and 1.45 V, where
the legs need it, and largest at ff_hot and 1.95 V, where XMPD needs it small.

## Fix

Not made. The legs' headroom has to follow Vsg(leg) less the cascode's saturation voltage, which
falls with temperature, and not a PTAT drop: a replica of a leg in the replica's stack with a
level shift of about one cascode Vdsat, and a bias core whose current does not follow VIN.
The design stays at 994 um, and output_error and ripple_normal stand in signoff/pending with
these figures.
