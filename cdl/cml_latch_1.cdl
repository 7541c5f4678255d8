* cml_latch_1: CML latch, Q follows D while CK is high; Nx = 1, 2.25 mA tail, 350 mV swing
.subckt cml_latch_1 D D_N CK CK_N Q Q_N VB VCC VEE
* clock followers, 0.75 mA each into 2.66 kohm pull-downs
QF1 VCC CK CKF VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QF2 VCC CK_N CKF_N VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRF1 CKF VEE 2.6762k $SUB=VEE $[rppd] w=0.8e-6 l=8.025e-6 b=0 m=1
RRF2 CKF_N VEE 2.6762k $SUB=VEE $[rppd] w=0.8e-6 l=8.025e-6 b=0 m=1

* loads, RL = 155.6 ohm as three 467 ohm strips a side
RRL1 VCC Q_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RRL2 VCC Q_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RRL3 VCC Q_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RRL4 VCC Q 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RRL5 VCC Q 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RRL6 VCC Q 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1

* data pair and cross-coupled hold pair
QQ1 Q_N D ED VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QQ2 Q D_N ED VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QQ3 Q_N Q EH VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QQ4 Q Q_N EH VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* clock pair, CKF steers the tail to the data pair
QQ5 ED CKF T VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QQ6 EH CKF_N T VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* tail source, RE = 85.4 ohm as five 427 ohm strips
QQ7 T VB TE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRE1 TE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RRE2 TE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RRE3 TE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RRE4 TE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RRE5 TE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
.ends cml_latch_1
