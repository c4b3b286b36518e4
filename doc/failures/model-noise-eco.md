# Regulator: eco output noise above the stretch row

The model bench (extracted aurel_ea and aurel_fb, commit b26fc7f, `signoff sim
signoff/aurel.toml model --samples 2` at tt and at ss_cold) reads noise_uvrms of 133 and 144 uV
at tt samples 1 and 2 and 140 uV with no mismatch, and 129, 157 and 136 uV at ss_cold, against
the stretch row's 60 uV. The figure is the model's estimate from .noise with the chopper held
(README, Model).

Cause: the white part of the amplifier's noise. Referred to VREF it fits to about 450 nV/rtHz
(tt, sample 1) and lies flat from the 1/f corner near 500 Hz up to the loop's crossover, so
moving the 1/f part to 100 kHz removes little. The same sample, rerun outside the sign-off with
the kit's poly resistors left silent, read 125 uV, so the 4kT/R that the bench adds across the
resistors of aurel_ea and aurel_fb accounts for about 8 uV of the 133. The rest comes from the
transistors, most likely the input pair and the folding sinks and mirror legs at their
fractions of a microamp, which .noise does not split out here.

No fix has been tried. The noise row is a stretch row and gates nothing.

## The band below 23 Hz

The noise density that the model bench wrote for tt sample 1 in the clean-clone CI run of
cd2822f (noise_density.csv, plotted in doc/datasheet.md) drops to about 60 nV/rtHz below
23 Hz. There the fitted K/f part exceeds the held .noise density, and the model clamps the
remainder at zero before it adds the moved part. Filling the band at the curve's peak, 1.15
uV/rtHz, raises that sample's integral from 133.22 to 133.29 uV, so the figure stands; the fit
itself is not changed.
