# aurel_ctrl as XSPICE gates: a gate output stuck after a short glitch

The supply bench at tt with reltol 1e-4 (signoff/converge/reltol.toml) read a brown-out
margin of 44.3 us, where the same deck at its own settings read 116.4 us. READY came back 85
us after the dip instead of 255 us, and boost never fell. A rerun that dumped the gates'
nets (eprvcd) shows the cause. As READY rose at 255.02 us, n_08_ fell and n_12_ rose 33 ps
apart. The nor gate that makes n_13_ scheduled a rise with its 99 ps rise delay, and then a
fall with its 43 ps fall delay, which landed first. XSPICE gates have transport delays, so
the later rise was not cancelled, and n_13_ stayed high with both inputs asking for low. The
brown-out reset did not touch it, so the first clock edge after the reset set count_4, and
the count started at 16.

The gates come from scripts/ctrl_to_xspice.py with the Liberty's separate rise and fall
delays. Any pulse shorter than the difference between a gate's two delays can leave that
gate wrong until its inputs change again. The bench at its own settings counted 24 periods
after the dip at tt, ss_cold and ff_hot, and so did the reltol 1e-4 run at ss_cold and the
half-step runs. The reltol 1e-4 runs at tt and ff_hot brought READY back at 545 us, and a
rerun at tt with the settings the transistor flops needed (reltol 1e-4, trtol 1) at 635 us.
We have not found what decides whether a run keeps the wrong level, since the 33 ps between
the two inputs comes from fixed gate delays.

scripts/ctrl_to_xspice.py now gives both edges of every gate the slower of its two delays. A
glitch then comes out as a glitch and ends at the level the inputs ask for. A rerun of
the brown-out case at tt and reltol 1e-4, with both delays of every gate set to the larger
of the two in the deck, counted 24 periods from the synchroniser's release and brought READY
back at 705 us, one clock period before the 715 us of the deck at its own settings.

Measured by `signoff sim signoff/converge/reltol.toml supply --corner tt` (and ss_cold), and
by reruns of the brown-out case at reltol 1e-4 at tt and ff_hot with the gates' nets dumped
(schematic).
