* a flip-flop whose outputs never move
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
VQ Q VEE 2.9
VQN Q_N VEE 2.7
.ends cml_dff_1
