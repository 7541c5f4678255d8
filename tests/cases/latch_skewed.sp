* cml_latch_1 around the schematic latch (renamed latch_core), Q offset by {skew} so rise and fall differ
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
XCORE D D_N CK CK_N QI Q_N VB VCC VEE latch_core
VOFF Q QI {skew}
.ends cml_latch_1
