# Pass device leakage at ff_hot with l = 0.15

At l = 0.15 the pass device (4.5 mA at 0.2 V drop with G at 0.3 V at ss_cold needs 612 um)
leaked 1.5 uA at ff_hot with G at VIN (drv_dc, ff_hot). That is more than the whole divider
current, so with no load VOUT could not be held down at all and the eco X sweep found no
operating point at 1.2 V. A first estimate at 0.2 V drain-source voltage gave only 0.3 uA.
The real case has 0.75 V across the device (1.95 V in, 1.2 V out), and drain-induced barrier
lowering at minimum length raises the leakage fivefold. The fix was l = 0.16 with 725 um,
which leaks 0.38 uA at ff_hot and costs about 15% more gate area.
