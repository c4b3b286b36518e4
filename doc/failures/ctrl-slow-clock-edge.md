# aurel_ctrl: counter races through on a slow clock edge

ctrl_tran at tt first drove CLK with 10 ns edges through 1 kOhm, as the regulator's CLK pin
is driven. The gate netlist then shifted bits instead of counting (3 went to 6, 7 to 14), so
boost and READY never came at 12 and 24 periods. The gated clock from the and2 cell rose over
several ns, and the master and slave latches of the dfrtp flops were open together, so each
flop took its neighbour's new value. The same netlist counts correctly in Icarus with the
kit's Verilog models and in ngspice with 1 ns edges.

Fix: the logic is clocked by p2 from aurel_clk, which is buffered, so the bench now drives CLK
with 1 ns edges. p2 must reach aurel_ctrl with edges of about 1 ns. A slow p2, or the raw CLK
pin, would need a clock buffer in front of the logic.

A first attempt also allowed the clock-gate enable to rise while CLK fell, which can put a
glitch on the gated clock with slow edges. The enable now only falls during operation (it is
~READY), and the synchroniser output acts as a synchronous enable on the counter.
