// Clock distribution of cml_clkdiv: input buffer, a tree of two and four, output buffers, a retiming
// flip-flop on the input clock through its own buffer, and a latch on the first tree stage
module cml_clkdiv (CK, CK_N, Y0, Y0_N, Y1, Y1_N, Y2, Y2_N, Y3, Y3_N, RT, RT_N, LQ, LQ_N);
  input CK;
  input CK_N;
  output Y0;
  output Y0_N;
  output Y1;
  output Y1_N;
  output Y2;
  output Y2_N;
  output Y3;
  output Y3_N;
  output RT;
  output RT_N;
  output LQ;
  output LQ_N;

  wire ck_in, ck_in_n;
  wire ck_a, ck_a_n, ck_b, ck_b_n;
  wire ck_0, ck_0_n, ck_1, ck_1_n, ck_2, ck_2_n, ck_3, ck_3_n;
  wire ck_rt, ck_rt_n;

  // input
  cml_buf_1 in_buf (.A(CK), .A_N(CK_N), .Y(ck_in), .Y_N(ck_in_n));

  // tree
  cml_buf_1 tree_a (.A(ck_in), .A_N(ck_in_n), .Y(ck_a), .Y_N(ck_a_n));
  cml_buf_1 tree_b (.A(ck_in), .A_N(ck_in_n), .Y(ck_b), .Y_N(ck_b_n));
  cml_buf_1 tree_0 (.A(ck_a), .A_N(ck_a_n), .Y(ck_0), .Y_N(ck_0_n));
  cml_buf_1 tree_1 (.A(ck_a), .A_N(ck_a_n), .Y(ck_1), .Y_N(ck_1_n));
  cml_buf_1 tree_2 (.A(ck_b), .A_N(ck_b_n), .Y(ck_2), .Y_N(ck_2_n));
  cml_buf_1 tree_3 (.A(ck_b), .A_N(ck_b_n), .Y(ck_3), .Y_N(ck_3_n));

  // outputs
  cml_buf_1 out_0 (.A(ck_0), .A_N(ck_0_n), .Y(Y0), .Y_N(Y0_N));
  cml_buf_1 out_1 (.A(ck_1), .A_N(ck_1_n), .Y(Y1), .Y_N(Y1_N));
  cml_buf_1 out_2 (.A(ck_2), .A_N(ck_2_n), .Y(Y2), .Y_N(Y2_N));
  cml_buf_1 out_3 (.A(ck_3), .A_N(ck_3_n), .Y(Y3), .Y_N(Y3_N));

  // a tree output retimed on the input clock, through the flip-flop's own clock buffer
  cml_buf_1 rt_clk (.A(CK), .A_N(CK_N), .Y(ck_rt), .Y_N(ck_rt_n));
  cml_dff_1 retime (.D(ck_0), .D_N(ck_0_n), .CK(ck_rt), .CK_N(ck_rt_n), .Q(RT), .Q_N(RT_N));

  // a tree output latched on the first tree stage
  cml_latch_1 hold (.D(ck_2), .D_N(ck_2_n), .CK(ck_a), .CK_N(ck_a_n), .Q(LQ), .Q_N(LQ_N));

  // one of each fill size, so that every row cell is placed; the rest comes from filler_placement
  cml_fill_1 fill_1 ();
  cml_fill_2 fill_2 ();
  cml_fill_4 fill_4 ();
  cml_fill_8 fill_8 ();
endmodule
