# Operating point lost with a w=0.42 l=20 NMOS at ss_cold

The first blanking sink was one nfet_01v8 with w = 0.42 and l = 20. At ss_cold both drv_dc and
drv_release then failed to find an operating point. ngspice reported a singular matrix on inner
nodes of the res_xhigh_po divider, overflowed in the divider's body expression, and gave up
after gmin and source stepping. Nodesets on the divider and more stepping did not help. The
same cell with l = 16 converges at every corner, so the sink is now l = 16, and the blanking
capacitor was raised from 4.5 to 5.5 pF to keep the blanking time near 90 us. The benches keep
their divider nodesets.
