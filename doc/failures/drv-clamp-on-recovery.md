# aurel_drv: the release clamp fired on the recovery after an overload

The release clamp watched VOUT's slope alone. After an overload pulls VOUT towards ground,
the loop brings it back at tens of millivolts per microsecond, which looks the same as a
load release, so the clamp can pull G to VIN and X down while VOUT is still far below 1.2 V.
A recorded run at a slow corner never came back. The new overload bench, at default
tolerances, did not reproduce that with the slope-only clamp: at ss_cold (schematic) it
recovered in 50 us after the normal overload and 160 us after the eco one, with the eco
overshoot held to 136 mV, so the clamp did act on the way up.

Fix: a comparator on FB against VREF (an nfet_01v8_lvt pair on one vbn unit, with a PMOS
mirror) holds u high through a small pull-up while FB is below VREF, so the clamp can only
fire while VOUT is above its regulated level as well as rising. aurel_drv takes FB and VREF
as two more ports for it. The comparator draws one unit (about 0.1 uA in eco and 0.5 uA in
normal).

With the qualifier the same bench reads, on the schematic, at reltol 1e-4 and half the step:

| Corner | Normal recovery | Eco recovery | Normal overshoot | Eco overshoot |
|---|---|---|---|---|
| tt | 20 us | 60 us | 587 mV | 595 mV |
| ss_cold | 40 us | 160 us | 236 mV | 246 mV |
| ff_hot | 10 us | 30 us | 727 mV | 744 mV |

At ss_cold and default tolerances the eco overshoot rose from 136 to 246 mV, because the
clamp now waits for FB to pass VREF. At tt and ff_hot VOUT reaches VIN for a few
microseconds after the 20 mA overload ends: the rise from 1.0 V to VIN takes about 0.1 us,
faster than the comparator turns, and afterwards the slope is gone. Recovery, not the
overshoot, is the row.

The qualifier is not finished. In drv_release at tt the normal release rises 212 mV with it,
against 41 mV with the slope-only clamp and 587 mV with none, because the clamp now waits for
the comparator. The eco release rises 197 mV with either clamp and with none, so that bench
does not exercise the eco clamp. The regulate bench reads 197 mV for the eco release at
ff_hot, against 187 mV before.
