/* small gate netlist in the form Yosys writes */

module aurel_ctrl(CLK, bias_ok, boost, READY);
  wire _0_;
  wire \count[0] ;
  wire _1_;
  input CLK;
  wire CLK;
  input bias_ok;
  wire bias_ok;
  output boost;
  wire boost;
  output READY;
  wire READY;
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(\count[0] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(CLK),
    .D(_0_),
    .Q(\count[0] ),
    .RESET_B(bias_ok)
  );
  sky130_fd_sc_hd__dfrtp_1 _4_ (
    .CLK(CLK),
    .D(_1_),
    .Q(READY),
    .RESET_B(bias_ok)
  );
  sky130_fd_sc_hd__conb_1 _5_ (
    .HI(_1_)
  );
  assign boost = _0_;
endmodule
