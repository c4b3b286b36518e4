# aurel_bias: 4x mirror devices drawn as one wide transistor

The normal-range legs were first single devices four units wide (pfet w=8 l=4 beside the
w=2 l=4 unit, nfet w=16 l=2 beside the w=4 l=2 unit). In biasstart at tt the unit sink on vbn
carried 312 nA in normal instead of about 485 nA, so the PMOS-fed legs gave 3x rather than 5x.
The wide and narrow devices fall in different model bins, and in weak inversion the small
threshold step between bins shows up as a large current ratio error.

Fix: every multiple is now a repeat of the unit instance (four w=2 l=4 copies, four w=4 l=2
copies, and eight copies for the core's Xm2). The same run then gave 467 nA against 97 nA in eco.
Other blocks that scale a weak-inversion mirror by widening W will see the same effect.
