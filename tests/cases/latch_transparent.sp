* a latch that never holds: a cml_buf_1 from D to Q, the clock left open
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
XB D D_N Q Q_N VB VCC VEE cml_buf_1
RCK CK VEE 10k
RCKN CK_N VEE 10k
.ends cml_latch_1
