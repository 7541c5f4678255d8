* cml_latch_1: CML latch, Q follows D while CK is high; Nx = 1, 2.25 mA tail, 350 mV swing
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
* clock followers, 0.75 mA each into 2.66 kohm pull-downs
XF1 VCC CK CKF VEE npn13G2 Nx=1
XF2 VCC CK_N CKF_N VEE npn13G2 Nx=1
XRF1 CKF VEE VEE rppd w=0.8e-6 l=8.025e-6 m=1 b=0
XRF2 CKF_N VEE VEE rppd w=0.8e-6 l=8.025e-6 m=1 b=0

* loads, RL = 155.6 ohm as three 467 ohm strips a side
XRL1 VCC Q_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XRL2 VCC Q_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XRL3 VCC Q_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XRL4 VCC Q VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XRL5 VCC Q VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XRL6 VCC Q VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0

* data pair and cross-coupled hold pair
XQ1 Q_N D ED VEE npn13G2 Nx=1
XQ2 Q D_N ED VEE npn13G2 Nx=1
XQ3 Q_N Q EH VEE npn13G2 Nx=1
XQ4 Q Q_N EH VEE npn13G2 Nx=1

* clock pair, CKF steers the tail to the data pair
XQ5 ED CKF T VEE npn13G2 Nx=1
XQ6 EH CKF_N T VEE npn13G2 Nx=1

* tail source, RE = 85.4 ohm as five 427 ohm strips
XQ7 T VB TE VEE npn13G2 Nx=1
XRE1 TE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XRE2 TE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XRE3 TE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XRE4 TE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XRE5 TE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
.ends cml_latch_1
