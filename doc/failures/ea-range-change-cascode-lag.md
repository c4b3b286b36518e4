# aurel_ea: range change, legs that step against bias lines that glide

Fixed in aurel_bias, whose lines now switch between two levels that stay biased
(doc/failures/bias-range-line-lag.md): range_change read 30.1, 28.0 and 51.5 mV at tt, ss_cold
and ff_hot with both layouts extracted, one run a corner. In the clean-clone CI run of c3876de, range_change read 79.6 to 100.6 mV at tt, ss_cold
and ff_hot (schematic) against 60 mV, where the first-cut amplifier read 25 mV.

## What happens

A run at ff_hot that saved the amplifier's nodes shows two different events.

- Eco to normal (VOUT 78 mV low within 0.2 us). The eight sink legs and eight mirror legs join
  at the instant strong rises. On the X side the sink step reaches the NMOS cascode at once,
  because cas_x is a small node, and the idle legs' drains, resting at VSS, also pulled cas_x
  down 120 mV as they joined. On the diode side the same step must first move CMP, which
  carries Cc. mgate rose 170 mV, the X-side mirror current fell, X dropped 90 mV for 0.15 us,
  G rose 80 mV and the pass device let go of most of the 100 uA.
- Normal to eco (VOUT 90 mV high, then the slope clamp chattering up to 101 mV). The legs
  leave at once while the tail, which follows vbp, is still at five units for about a
  microsecond. The sinks then carry less than the tail, the folding nodes rise to 0.77 V, the
  NMOS cascodes turn off and X rises 17 mV. G falls 20 mV, and with the pass device in weak
  inversion at ff_hot VOUT rose at 0.26 V/us, about 30 uA more than the load. The 10 uA bleeder
  leaves at the same time.

The common cause is that the amplifier's legs step with strong, while the bias lines (vbp, vcn,
vbn) move to their new levels over 1 to 2 us through their 2 pF line capacitors. vcn in
particular sets the NMOS cascodes' Vgs: once it is at its normal level CMP needs not move, but
for the first 2 us CMP must carry the step through Cc.

## Experiments

Each row reran the range_change deck that `signoff sim signoff/aurel.toml range_change
--corner ff_hot` wrote, in ngspice with a changed aurel_ea (schematic). Rows marked "ideal"
use behavioural sources and are not designs. From the row with the local vcn replica on, the
driver carries its level trigger (drv-eco-release-level.md), which moves these figures by 2 to
4 mV.

| Change | Eco to normal | Normal to eco |
|---|---|---|
| none | 78.3 mV | 100.6 mV |
| strong tied high inside the amplifier (eco level 31 mV off) | 40.9 mV | 31.9 mV |
| replica cascode gate fed by legs switched with the sinks | 78.3 mV | 102.3 mV |
| legs joining 1 us late | 68.6 mV | 100.8 mV |
| ideal tail stepping with strong | 69.9 mV | 78.0 mV |
| ideal vcn stepping with strong | 28.0 mV | 55.9 mV |
| ideal vcn and ideal tail stepping with strong, replica fed by switched legs | 19.3 mV | 17.1 mV |
| local vcn replica fed by legs switched with the sinks (with the driver's level trigger) | 50.1 mV | 96.7 mV |
| as above, sinks switched under their resistors, legs leaving about 1 us late | 59.9 mV | 77.6 mV |
| as above without the late leave, tail mirrored from the feed legs | 65.5 mV | 155.5 mV |
| aurel_bias's four line capacitors at w=l=10 instead of 32 (about 0.2 pF), amplifier unchanged | 55.0 mV | 76.0 mV |
| the same, with the amplifier of the row before | 63.8 mV | 116.2 mV |

At ss_cold the late leave read 34.2 and 60.7 mV, and the tail from the feed legs 37.9 and
62.8 mV. The late leave fails at ss_cold, because vbn_l is fed from vbp: with the bank still at five legs after vbp has fallen,
vbn_l sagged and VOUT fell 60 mV before the legs left. Mirroring the tail from the feed legs
keeps the sinks and the tail in ratio, but vbn_l then rose 70 mV while XFEED still carried five
units into one diode leg, and the slope clamp chattered for microseconds.

## Where the fix lies

The amplifier alone cannot step cleanly while its only references, the bias lines, glide. The
ideal rows show that the excursion falls to under 20 mV once the cascode gate and the tail step
with strong. Smaller line capacitors in the bias alone took it only to 76 mV (why was not
probed). What is needed is either a bias whose vcn and vbp step with strong, or one current
from the bias that does not change with the range, so that every line of the amplifier is
local, at a fixed density, and switched by legs together with the sinks. Both change
aurel_bias, so the amplifier is unchanged until then.
