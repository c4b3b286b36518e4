# aurel_ctrl: flops missed clock edges in ngspice at the default reltol

With sharp clock edges, ctrl_tran at tt still put READY at 22 periods after bias_ok. A dump of
the counter showed it jumping from 11 to 15 on the edge where boost falls, so two flops missed
that edge. Changing the integration method to gear made it worse. The same netlist counts
correctly in Icarus with the kit's Verilog models, and in ngspice with a 1 ns time step limit.

Fix: the bench sets `.option reltol=1e-4`, and the count then matches Icarus (boost 12 and READY
24 periods after the synchroniser releases). Any regulator bench that simulates aurel_ctrl as
transistors needs the same option, or a short maximum step around clock edges.
