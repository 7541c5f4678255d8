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
    (D => Q) = (4.496, 3.896);
    (posedge CK => (Q : D)) = (6.238, 6.222);
    (D => Q_N) = (4.500, 3.893);
    (posedge CK => (Q_N : D)) = (6.222, 6.238);
    $setup(D, negedge CK, 10.904);
    $hold(negedge CK, D, 22.375);
  endspecify
endmodule
