* cml_primitives: every primitive at the ends of its parameter ranges
.subckt cml_primitives Q1_C Q1_B Q1_E Q10_C Q10_B Q10_E
+ P1_C1 P1_C2 P1_B1 P1_B2 P1_E P10_C1 P10_C2 P10_B1 P10_B2 P10_E
+ T1_C T1_B T1_E T10_C T10_B T10_E TS_C TS_B TS_E
+ L1_P L1_N1 L1_N2 L2_P L2_N1 L2_N2 LS_P LS_N1 LS_N2
+ F1_C F1_B F1_E F10_C F10_B F10_E VEE

* single HBTs, Nx = 1 and 10
QQ1 Q1_C Q1_B Q1_E VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QQ10 Q10_C Q10_B Q10_E VEE npn13G2 le=900e-9 we=70.0n Nx=10 m=1

* pair, Nx = 1, two shorted dummies at each end
QP1D1 VEE VEE VEE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QP1D2 VEE VEE VEE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QP1Q1 P1_C1 P1_B1 P1_E VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QP1Q2 P1_C2 P1_B2 P1_E VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QP1D3 VEE VEE VEE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QP1D4 VEE VEE VEE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* pair, Nx = 10, no dummies
QP10Q1 P10_C1 P10_B1 P10_E VEE npn13G2 le=900e-9 we=70.0n Nx=10 m=1
QP10Q2 P10_C2 P10_B2 P10_E VEE npn13G2 le=900e-9 we=70.0n Nx=10 m=1

* tail, Nx = 1, 100 ohm rppd at 2 mA as four 400 ohm strips
QT1Q T1_C T1_B T1_E VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RT1R1 T1_E VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RT1R2 T1_E VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RT1R3 T1_E VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RT1R4 T1_E VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1

* tail, Nx = 10, 1000 ohm rppd at 0.2 mA
QT10Q T10_C T10_B T10_E VEE npn13G2 le=900e-9 we=70.0n Nx=10 m=1
RT10R1 T10_E VEE 1.0109k $SUB=VEE $[rppd] w=0.5e-6 l=1.695e-6 b=0 m=1

* tail, Nx = 1, 10 ohm rsil at 2 mA as two 20 ohm strips
QTSQ TS_C TS_B TS_E VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RTSR1 TS_E VEE 20.108 $SUB=VEE $[rsil] w=0.8e-6 l=1.025e-6 b=0 m=1
RTSR2 TS_E VEE 20.108 $SUB=VEE $[rsil] w=0.8e-6 l=1.025e-6 b=0 m=1

* loads, 150 ohm rppd as five 750 ohm strips a side
RL1A1 L1_P L1_N1 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1A2 L1_P L1_N1 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1A3 L1_P L1_N1 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1A4 L1_P L1_N1 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1A5 L1_P L1_N1 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1B1 L1_P L1_N2 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1B2 L1_P L1_N2 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1B3 L1_P L1_N2 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1B4 L1_P L1_N2 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RL1B5 L1_P L1_N2 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1

* loads, 2000 ohm rppd as one strip a side
RL2A L2_P L2_N1 2.0232k $SUB=VEE $[rppd] w=0.5e-6 l=3.665e-6 b=0 m=1
RL2B L2_P L2_N2 2.0232k $SUB=VEE $[rppd] w=0.5e-6 l=3.665e-6 b=0 m=1

* loads, 20 ohm rsil as two 40 ohm strips a side
RLSA1 LS_P LS_N1 40.373 $SUB=VEE $[rsil] w=0.8e-6 l=3.37e-6 b=0 m=1
RLSA2 LS_P LS_N1 40.373 $SUB=VEE $[rsil] w=0.8e-6 l=3.37e-6 b=0 m=1
RLSB1 LS_P LS_N2 40.373 $SUB=VEE $[rsil] w=0.8e-6 l=3.37e-6 b=0 m=1
RLSB2 LS_P LS_N2 40.373 $SUB=VEE $[rsil] w=0.8e-6 l=3.37e-6 b=0 m=1

* followers, Nx = 1 with 1200 ohm and Nx = 10 with 5000 ohm rppd pull-downs
QF1Q F1_C F1_B F1_E VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RF1R F1_E VEE 1.2072k $SUB=VEE $[rppd] w=1e-6 l=4.4e-6 b=0 m=1
QF10Q F10_C F10_B F10_E VEE npn13G2 le=900e-9 we=70.0n Nx=10 m=1
RF10R F10_E VEE 5.0574k $SUB=VEE $[rppd] w=0.5e-6 l=9.57e-6 b=0 m=1
.ends cml_primitives
