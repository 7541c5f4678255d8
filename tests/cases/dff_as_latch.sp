* a flip-flop that is only its slave latch, transparent while CK is high
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
XL D D_N CK CK_N Q Q_N VB VCC VEE cml_latch_1
.ends cml_dff_1
