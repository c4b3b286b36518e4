# aurel_clk: leakage at ff_hot

With every logic device at l=0.15, clk_tran at ff_hot drew 75 nA with EN low and nothing switching, and 170 nA at 100 kHz. This was subthreshold leakage of about thirty minimum-length devices at 85 C.

We lengthened the logic to l=0.35 and the slow-input buffers to l=0.5. clk_tran at ff_hot now reads 0.09 nA with EN low and 67 nA at 100 kHz. The longer gates also slowed the latch at ss_cold, so the delay stages went from l=8 to l=7.5 to keep the non-overlap under 50 ns there.
