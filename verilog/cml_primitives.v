// Generated from glowswing_cml_typ_3p00V_25C.lib by glowswing.verilog; delays in ps
`timescale 1ps/1fs

module cml_primitives (Q1_C, Q1_B, Q1_E, Q10_C, Q10_B, Q10_E, P1_C1, P1_C2, P1_B1, P1_B2, P1_E, P10_C1, P10_C2, P10_B1, P10_B2, P10_E, T1_C, T1_B, T1_E, T10_C, T10_B, T10_E, TS_C, TS_B, TS_E, L1_P, L1_N1, L1_N2, L2_P, L2_N1, L2_N2, LS_P, LS_N1, LS_N2, F1_C, F1_B, F1_E, F10_C, F10_B, F10_E);
  inout Q1_C;
  inout Q1_B;
  inout Q1_E;
  inout Q10_C;
  inout Q10_B;
  inout Q10_E;
  inout P1_C1;
  inout P1_C2;
  inout P1_B1;
  inout P1_B2;
  inout P1_E;
  inout P10_C1;
  inout P10_C2;
  inout P10_B1;
  inout P10_B2;
  inout P10_E;
  inout T1_C;
  inout T1_B;
  inout T1_E;
  inout T10_C;
  inout T10_B;
  inout T10_E;
  inout TS_C;
  inout TS_B;
  inout TS_E;
  inout L1_P;
  inout L1_N1;
  inout L1_N2;
  inout L2_P;
  inout L2_N1;
  inout L2_N2;
  inout LS_P;
  inout LS_N1;
  inout LS_N2;
  inout F1_C;
  inout F1_B;
  inout F1_E;
  inout F10_C;
  inout F10_B;
  inout F10_E;
endmodule
