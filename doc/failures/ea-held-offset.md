# aurel_ea: held offset set by weak-inversion sinks, mirror and a small pair

Held in one phase, the first cut's offset was 14.6 mV sigma at VOUT (error_held, tt, 1.8 V,
10 samples, schematic). Eco ripple is this offset chopped into a square wave and integrated by
the loop, so it also set the ripple row. The folding sinks and the mirror carry four and three
times the pair's current in weak inversion, so their mismatch reaches the input multiplied.

We degenerated both. Every sink and mirror leg has its own res_high_po resistor at w=0.35
(200 kOhm under a 0.4 uA sink leg, 270 kOhm over a 0.3 uA mirror leg). The drop is about 80 mV
at tt, 57 mV at ss_cold and 100 mV at ff_hot, since the bias current is PTAT over the same
kind of resistor. That cuts the legs' gm, and their share of the offset, by about three. The
sinks and the mirror are five legs a side. Legs 2 to 5 are switched in at their drains while
`strong` is high, so each leg carries the same current in both ranges. The sinks take their
gate from a local diode bank of five quarter-size legs, switched the same way and fed one unit
from vbp, because vbn itself moves with the range.

With the legs degenerated the held sigma fell to 9.1 mV. Repeating that run with one group of
devices made four times larger in each dimension (a quarter of its mismatch) split the rest
as follows, in sigma at VOUT: pair 8.3 mV, sinks 4.6 mV, mirror 2.9 mV, cascodes below the
run-to-run scatter. The pair halves went from w=4 l=1 to w=8 l=2 (four times the area, still
two halves a side for ABBA), and the same run now reads 5.7 mV sigma, about 0.39 of the first
cut's figure on the same ten samples.
