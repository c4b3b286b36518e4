/* small padded gate netlist in the form Yosys writes */

module aurel_ctrl(CLK, bias_ok, boost, READY);
  input CLK;
  wire CLK;
  input bias_ok;
  wire bias_ok;
  output boost;
  wire boost;
  output READY;
  wire READY;
  wire _0_;
  wire _1_;
  wire _2_;
  wire _3_;
  wire boost_q;
  wire ready_q;
  sky130_fd_sc_hd__clkbuf_1 _4_ (
    .A(CLK),
    .X(_0_)
  );
  sky130_fd_sc_hd__clkbuf_1 _5_ (
    .A(bias_ok),
    .X(_1_)
  );
  sky130_fd_sc_hd__nand2_1 _6_ (
    .A(ready_q),
    .B(boost_q),
    .Y(_2_)
  );
  sky130_fd_sc_hd__dfrtp_1 _7_ (
    .CLK(_0_),
    .D(_2_),
    .Q(ready_q),
    .RESET_B(_1_)
  );
  sky130_fd_sc_hd__dfstp_1 _8_ (
    .CLK(_0_),
    .D(_3_),
    .Q(boost_q),
    .SET_B(_1_)
  );
  sky130_fd_sc_hd__conb_1 _9_ (
    .LO(_3_)
  );
  sky130_fd_sc_hd__buf_2 _10_ (
    .A(ready_q),
    .X(READY)
  );
  sky130_fd_sc_hd__buf_2 _11_ (
    .A(boost_q),
    .X(boost)
  );
endmodule
