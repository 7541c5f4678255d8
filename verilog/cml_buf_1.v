// Generated from glowswing_cml_typ_3p00V_25C.lib by glowswing.verilog; delays in ps
`timescale 1ps/1fs

module cml_buf_1 (A, A_N, Y, Y_N);
  input A;
  input A_N;
  output Y;
  output Y_N;

  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (2.680, 2.341);
    (A => Y_N) = (2.680, 2.339);
  endspecify
endmodule
