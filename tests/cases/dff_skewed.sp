* cml_dff_1 around the schematic flip-flop (renamed dff_core), Q offset by {skew} so rise and fall differ
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
XCORE D D_N CK CK_N QI Q_N VB VCC VEE dff_core
VOFF Q QI {skew}
.ends cml_dff_1
