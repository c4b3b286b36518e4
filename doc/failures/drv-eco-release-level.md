# aurel_drv: the slope clamp missed the eco release at ff_hot

In the clean-clone CI run of c3876de, regulate read a release peak of 198.6 mV at ff_hot
(schematic) against the 180 mV of the release_peak row, all of it from the eco release
(200 uA to none over 10 us). A rerun that saved the clamp's nodes shows why. VOUT rose at 10 to
15 mV/us, close to the slope threshold of the eco sense, so u sagged only to about 1.1 V and
the trigger t never switched. X was not pulled down, G was only partly pulled up, and at 85 C
the pass device still carried a few microamps with G at 1.8 V. VOUT went on rising for 10 us
after the load had gone and peaked at 680 us, 199 mV above 1.2 V. The level qualifier was
never the problem here, since FB was above VREF from the first microsecond.

Fix: a level trigger beside the slope sense. A second low-Vt pair on one vbn unit compares FB
with VREF, with its FB device a quarter of the width of its VREF device, so its output turns
over once FB is nUT ln 4 above VREF (about 45 mV at tt, or 90 mV on VOUT). It pulls u low
through a series device gated by arm, so start-up keeps its blanking, and the clamp then acts
at any slope. In regulation it is off by that margin. It adds one unit of current (about
0.1 uA in eco).

`signoff sim signoff/aurel.toml regulate` with the trigger (schematic):

| Corner | Eco release | Normal 3 to 0.1 mA | Normal 3 mA to none | release_peak |
|---|---|---|---|---|
| tt | 142.7 mV | 133.9 mV | 126.2 mV | 142.7 mV |
| ss_cold | 115.2 mV | 87.0 mV | 99.4 mV | 115.2 mV |
| ff_hot | 132.2 mV | 154.5 mV | 160.6 mV | 160.6 mV |

The normal releases still show the chattering slope clamp described in doc/convergence.md,
and they now set the worst figure at ff_hot.

The trigger costs the brownout 10 us. supply at ff_hot reads a brownout margin of 106.6 us with
it and 116.7 us with the driver before it (the same deck rerun in ngspice). VOUT settles later after VIN
returns, most likely because the trigger fires on VOUT's rise there; the run did not save the
clamp's nodes to confirm it. The
ramp and late-VREF margins did not move (116.3 and 116.6 us). overload recovery at ss_cold
(110 us) and ff_hot (30 us) and startup at ff_hot (146.0 us, 28.6 mV overshoot) are as before.
