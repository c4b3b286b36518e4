# aurel_ea: eco ripple from the chopped offset's ramps

The clean-clone CI run of 6584197 read ripple 17.006 mV at ff_hot, sample 9, against 15 mV (eco,
50 uA, chopper running, extracted), and 14.10 mV at tt and 12.35 mV at ss_cold, also sample 9.

## Diagnosis

`signoff sim signoff/aurel.toml ripple --corner ff_hot --samples 9 -j 8` on 6c4030a gave the
same 17.006 mV for sample 9, and 8.04, 7.06, 4.10, 3.32, 9.37, 10.96, 2.01 and 11.38 mV for
samples 1 to 8. We fitted a line to VOUT in each half period of sample 9's written waveform
(ripple_wave.dat, 250 to 275 us, 0.3 us after each clock edge to 0.1 us before the next):

| Sample | Slope in phase A | Slope in phase B | Spread about the line | Spike at the clock edge |
|---|---|---|---|---|
| 9 | -2.55 mV/us | +1.85 mV/us | 6.3 to 6.5 mV | 1.65 and 4.3 mV |
| 6 | -1.61 mV/us | +1.11 mV/us | 4.2 to 4.4 mV | 1.4 and 3.3 mV |
| 7 | -0.20 mV/us | -0.23 mV/us | 1.4 to 1.6 mV | 1.6 and 1.9 mV |

Most of the ripple is a triangle: VOUT ramps one way through phase A and the other way through
phase B, and turns at each clock edge. That is what the amplifier's offset does once the
chopper flips its sign at every edge: it drives a current of one sign into Cc for 5 us, then
of the other. The slopes differ from sample to sample by a factor of ten, so the figure is a
mismatch tail; the held offsets of these samples were not run. The spikes at the edges add 1.4
to 4.3 mV. Sample 7 ramps at 0.2 mV/us the same way in both phases, as a sample with almost no
chopped offset would.

## Fix

Not made. The triangle's height is the held offset times gm over Cc times the half period. The
clock is fixed at 100 kHz. A larger Cc or a smaller eco gm would slow the eco loop that
undershoot and pm_eco rely on, and a smaller held offset means a larger input pair, whose
capacitance at VREF and FB loads the chopper. Each of these moves other rows and needs its own
run at every corner. The row stands in signoff/pending with these figures.
