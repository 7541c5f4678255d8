* a latch that can't hold: a resistor from VCC feeds the hold pair's emitters more than the tail takes
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
XF1 VCC CK CKF VEE npn13G2 Nx=1
XF2 VCC CK_N CKF_N VEE npn13G2 Nx=1
RF1 CKF VEE 2660
RF2 CKF_N VEE 2660
RL1 VCC Q_N 155.6
RL2 VCC Q 155.6
XQ1 Q_N D ED VEE npn13G2 Nx=1
XQ2 Q D_N ED VEE npn13G2 Nx=1
XQ3 Q_N Q EH VEE npn13G2 Nx=1
XQ4 Q Q_N EH VEE npn13G2 Nx=1
XQ5 ED CKF T VEE npn13G2 Nx=1
XQ6 EH CKF_N T VEE npn13G2 Nx=1
XQ7 T VB TE VEE npn13G2 Nx=1
RE TE VEE 85.4
RLEAK VCC EH 300
.ends cml_latch_1
