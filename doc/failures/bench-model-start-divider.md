# Model bench: the eco start-up took its operating point with the divider free

The clean-clone CI run of b047d85 lost 5 of the 30 tt samples of model_agreement (samples 5,
20, 23, 25 and 30): model/model_bench.py stopped with "ngspice stopped with code 1 on
noise_start.sp". In sample 5's noise_start.log the transient aborted at 1.146 us, just after
enable, on a time step too small at a node of aurel_drv, and the operating point printed the
internal nodes of the extracted divider's res_xhigh_po bodies at 300 to 5600 V.

## Cause

bench/model_noise_start.sp took its operating point through bench/model_open.inc, which,
unlike bench/started.inc, did not hold the divider. With VIN up and EN low the search falls
back to gmin stepping, and the res_xhigh_po body, whose resistance falls as its voltage rises,
runs off in some mismatch draws (the trap noted for the settled benches in
bench/divider_off.inc).

## Fix

The deck includes bench/divider_off.inc and holds FB, a port of aurel_ldo_open, at 0 V by its
own line; bench/started.inc keeps its own FB line inside aurel_ldo. `signoff sim
signoff/aurel.toml model --corner tt --samples 30 -j 8` on the fixed files gave a value for
every sample (agreement at most 0.044 mV), and so did the clean-clone CI run of cd2822f.
