* cml_dff_1: CML flip-flop, Q takes D at the rising edge of CK; two latches at Nx = 1, 2.25 mA and 350 mV
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
* clock followers, 0.75 mA each into 2.66 kohm pull-downs
QF1 VCC CK CKF VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QF2 VCC CK_N CKF_N VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRF1 CKF VEE 2.6762k $SUB=VEE $[rppd] w=0.8e-6 l=8.025e-6 b=0 m=1
RRF2 CKF_N VEE 2.6762k $SUB=VEE $[rppd] w=0.8e-6 l=8.025e-6 b=0 m=1

* master, transparent while CK is low
* loads, RL = 155.6 ohm as three 467 ohm strips a side
RMRL1 VCC MQ_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RMRL2 VCC MQ_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RMRL3 VCC MQ_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RMRL4 VCC MQ 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RMRL5 VCC MQ 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RMRL6 VCC MQ 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1

* data pair and cross-coupled hold pair
QMQ1 MQ_N D MED VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QMQ2 MQ D_N MED VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QMQ3 MQ_N MQ MEH VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QMQ4 MQ MQ_N MEH VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* clock pair, CKF_N steers the tail to the data pair
QMQ5 MED CKF_N MT VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QMQ6 MEH CKF MT VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* tail source, RE = 85.4 ohm as five 427 ohm strips
QMQ7 MT VB MTE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RMRE1 MTE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RMRE2 MTE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RMRE3 MTE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RMRE4 MTE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RMRE5 MTE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1

* slave, transparent while CK is high
* loads, RL = 155.6 ohm as three 467 ohm strips a side
RSRL1 VCC Q_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RSRL2 VCC Q_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RSRL3 VCC Q_N 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RSRL4 VCC Q 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RSRL5 VCC Q 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1
RSRL6 VCC Q 469.76 $SUB=VEE $[rppd] w=0.8e-6 l=1.185e-6 b=0 m=1

* data pair and cross-coupled hold pair
QSQ1 Q_N MQ SED VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QSQ2 Q MQ_N SED VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QSQ3 Q_N Q SEH VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QSQ4 Q Q_N SEH VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* clock pair, CKF steers the tail to the data pair
QSQ5 SED CKF ST VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QSQ6 SEH CKF_N ST VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* tail source, RE = 85.4 ohm as five 427 ohm strips
QSQ7 ST VB STE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RSRE1 STE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RSRE2 STE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RSRE3 STE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RSRE4 STE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
RSRE5 STE VEE 430.32 $SUB=VEE $[rppd] w=0.5e-6 l=0.565e-6 b=0 m=1
.ends cml_dff_1
