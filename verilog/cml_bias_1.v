// Generated from glowswing_cml_typ_3p00V_25C.lib by glowswing.verilog; delays in ps
`timescale 1ps/1fs

module cml_bias_1;
endmodule
