# Benches: a closed-loop operating point can be false

The first cut's settled benches (error, error_held, dropout, ripple, loadstep, regulate) took
their operating point with EN high, the loop closed and the logic held in its state after
READY by `.ic`. In the sign-off run 4 of 180 error runs started the regulator with VOUT near
-3 V or above 2 V and stayed there, and one run gave no value.

To find the cause we ran the error deck of the first cut with its transient replaced by `op`,
over 30 samples at tt and ff_hot and at 1.45 and 1.95 V (schematic). One sample landed on a
false point: tt, 1.95 V, sample 20.

| Start | VOUT | FB | X | G |
|---|---|---|---|---|
| EN high, first cut's hints | 2.080 V | -3.142 V | 1.519 V | 0.673 V |
| EN low, same hints | 0.007 V | 0.003 V | 0.375 V | 1.95 V |

The search needed dynamic gmin stepping there, and it settled with the divider's
res_xhigh_po body expressions far out of range (FB at -3.1 V while VOUT sits at 2.1 V). No
physical state has that, and the transient then holds it, because the loop cannot pull a
divider that the model itself holds. The `.nodeset` hints on the taps only start the search
and cannot stop it from leaving. The res_xhigh_po overflow of the first cut (error at ff_hot
and 1.45 V, ripple at ss_cold) did not show in these operating points, nor in the ripple
deck's operating point over 30 samples at ss_cold.

With EN low only one state exists: the bias is dead, G sits at VIN and the divider at ground.
So the settled benches now share bench/started.inc. It takes the operating point with EN
low, enables the regulator at 1 us and starts the logic from reset, so every run passes
through a real start-up. Loads ramp in at 80 us, when the normal range is up at ss_cold, so
a current sink never pulls VOUT below ground during start-up. Levels are read 45 us (normal)
or 150 us (eco, after boost ends) later. The XSPICE logic makes this affordable: a 170 us
error run takes about 8 s at tt.

With the new start, all 180 runs of error (three corners, 1.45 and 1.95 V, 30 samples
each) gave a value, with VOUT between 1.190 and 1.205 V and every level within 0.3 mV of
itself across the read window (schematic). Sample 20 at tt and 1.95 V reads 1.80 mV. The
180 runs of error_held and the 90 of ripple (30 samples at each corner) gave a value each too.

The divider's start values moved into aurel_fb itself, so every bench that instantiates it,
fb_dc and the loop included, gets them. iq still starts settled because its logic runs as
transistors, and it prints its figures only with boost low and VOUT within 50 mV of 1.2 V.
