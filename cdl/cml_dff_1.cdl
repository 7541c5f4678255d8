* cml_dff_1: CML flip-flop, Q takes D at the rising edge of CK; two latches at Nx = 1, 2.25 mA and 350 mV
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
* clock followers, 0.75 mA each into 2.66 kohm pull-downs
XF1 VCC CK CKF VEE npn13G2 Nx=1
XF2 VCC CK_N CKF_N VEE npn13G2 Nx=1
XRF1 CKF VEE VEE rppd w=0.8e-6 l=8.025e-6 m=1 b=0
XRF2 CKF_N VEE VEE rppd w=0.8e-6 l=8.025e-6 m=1 b=0

* master, transparent while CK is low
* loads, RL = 155.6 ohm as three 467 ohm strips a side
XMRL1 VCC MQ_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XMRL2 VCC MQ_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XMRL3 VCC MQ_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XMRL4 VCC MQ VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XMRL5 VCC MQ VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XMRL6 VCC MQ VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0

* data pair and cross-coupled hold pair
XMQ1 MQ_N D MED VEE npn13G2 Nx=1
XMQ2 MQ D_N MED VEE npn13G2 Nx=1
XMQ3 MQ_N MQ MEH VEE npn13G2 Nx=1
XMQ4 MQ MQ_N MEH VEE npn13G2 Nx=1

* clock pair, CKF_N steers the tail to the data pair
XMQ5 MED CKF_N MT VEE npn13G2 Nx=1
XMQ6 MEH CKF MT VEE npn13G2 Nx=1

* tail source, RE = 85.4 ohm as five 427 ohm strips
XMQ7 MT VB MTE VEE npn13G2 Nx=1
XMRE1 MTE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XMRE2 MTE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XMRE3 MTE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XMRE4 MTE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XMRE5 MTE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0

* slave, transparent while CK is high
* loads, RL = 155.6 ohm as three 467 ohm strips a side
XSRL1 VCC Q_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XSRL2 VCC Q_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XSRL3 VCC Q_N VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XSRL4 VCC Q VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XSRL5 VCC Q VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0
XSRL6 VCC Q VEE rppd w=0.8e-6 l=1.185e-6 m=1 b=0

* data pair and cross-coupled hold pair
XSQ1 Q_N MQ SED VEE npn13G2 Nx=1
XSQ2 Q MQ_N SED VEE npn13G2 Nx=1
XSQ3 Q_N Q SEH VEE npn13G2 Nx=1
XSQ4 Q Q_N SEH VEE npn13G2 Nx=1

* clock pair, CKF steers the tail to the data pair
XSQ5 SED CKF ST VEE npn13G2 Nx=1
XSQ6 SEH CKF_N ST VEE npn13G2 Nx=1

* tail source, RE = 85.4 ohm as five 427 ohm strips
XSQ7 ST VB STE VEE npn13G2 Nx=1
XSRE1 STE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XSRE2 STE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XSRE3 STE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XSRE4 STE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
XSRE5 STE VEE VEE rppd w=0.5e-6 l=0.565e-6 m=1 b=0
.ends cml_dff_1
