# aurel_bias: bias_ok rose while the bias lines still overshot

At ff_hot the start-up injector drives the core hard for a few hundred nanoseconds, and vcn
briefly reaches the supply while vcp falls near ground. bias_ok rose within 0.2 us of EN, in
the middle of that, so the amplifier woke with its cascodes wide open, X jumped to 0.7 V and
VOUT reached 1.57 V within 0.3 us of EN (startup, ff_hot, 371 mV of overshoot).

Fix: bias_ok now rises through one unit current source into 0.5 pF, about 1 us after the core
runs in boost and 5 us in eco, and still falls at once with EN. The range logic keeps the
undelayed flag, so the core reaches its normal-range current before the amplifier wakes.
