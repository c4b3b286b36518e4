# aurel_bias: the supply monitor passed a low VIN once the core lost its headroom

The first supply monitor compared the VIN divider with Vgs plus eight PTAT units, with its
load current mirrored from vp, and the core mirror was a standard pfet_01v8. On the way down
from 1.65 V (biasstart, tt, instance d, schematic) the monitor flagged VIN low at 1.254 V as
intended, but at 1.037 V it passed VIN again and bias_ok rose at 1.022 V. At that supply vp
sat at 0.04 V: the core PMOS needs about 1.0 V of Vsg, the core's NMOS side had no headroom
left, and the unit current that sets the monitor's threshold had fallen with it. At ss_cold
the core did not run at all below about 1.2 V on the rising ramp.

Fix: every mirror on vp is now pfet_01v8_lvt, so the core keeps its current down to about
1.0 V. The comparators are also held at fail, and their sources opened, while the run
detector says the core is off, because their loads come from the core. The same bench now
reads, on the schematic:

| Corner | VIN rising | VIN falling | Hysteresis | VREF falling |
|---|---|---|---|---|
| tt | 1.289 V | 1.251 V | 38 mV | 0.471 V |
| ss_cold | 1.275 V | 1.229 V | 45 mV | 0.518 V |
| ff_hot | 1.320 V | 1.284 V | 36 mV | 0.434 V |

The low-Vt mirror moved the unit current from 97 nA to 107 nA at tt, through the changed
drain voltage of the core mirror.
