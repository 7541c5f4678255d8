// Generated from glowswing_cml_typ_3p00V_25C.lib by glowswing.verilog; delays in ps
`timescale 1ps/1fs

module cml_latch_1 (D, D_N, CK, CK_N, Q, Q_N);
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  reg iq;
  always @* if (CK) iq = D;

  assign Q = iq;
  assign Q_N = ~iq;

  specify
    (D => Q) = (4.493, 3.892);
    (posedge CK => (Q : D)) = (6.225, 6.211);
    (D => Q_N) = (4.497, 3.890);
    (posedge CK => (Q_N : D)) = (6.211, 6.225);
    $setup(D, negedge CK, 10.957);
    $hold(negedge CK, D, 22.375);
  endspecify
endmodule
