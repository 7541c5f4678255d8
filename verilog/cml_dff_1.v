// Generated from glowswing_cml_typ_3p00V_25C.lib by glowswing.verilog; delays in ps
`timescale 1ps/1fs

module cml_dff_1 (D, D_N, CK, CK_N, Q, Q_N);
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  reg iq;
  always @(posedge CK) iq <= D;

  assign Q = iq;
  assign Q_N = ~iq;

  specify
    (posedge CK => (Q : D)) = (7.758, 7.535);
    (posedge CK => (Q_N : D)) = (7.799, 7.490);
    $setup(D, posedge CK, 12.188);
    $hold(posedge CK, D, 9.438);
  endspecify
endmodule
