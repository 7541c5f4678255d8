* cml_primitives: every primitive at the ends of its parameter ranges
.subckt cml_primitives Q1_C Q1_B Q1_E Q10_C Q10_B Q10_E
+ P1_C1 P1_C2 P1_B1 P1_B2 P1_E P10_C1 P10_C2 P10_B1 P10_B2 P10_E
+ T1_C T1_B T1_E T10_C T10_B T10_E TS_C TS_B TS_E
+ L1_P L1_N1 L1_N2 L2_P L2_N1 L2_N2 LS_P LS_N1 LS_N2
+ F1_C F1_B F1_E F10_C F10_B F10_E VEE

* single HBTs, Nx = 1 and 10
XQ1 Q1_C Q1_B Q1_E VEE npn13G2 Nx=1
XQ10 Q10_C Q10_B Q10_E VEE npn13G2 Nx=10

* pair, Nx = 1, two shorted dummies at each end
XP1D1 VEE VEE VEE VEE npn13G2 Nx=1
XP1D2 VEE VEE VEE VEE npn13G2 Nx=1
XP1Q1 P1_C1 P1_B1 P1_E VEE npn13G2 Nx=1
XP1Q2 P1_C2 P1_B2 P1_E VEE npn13G2 Nx=1
XP1D3 VEE VEE VEE VEE npn13G2 Nx=1
XP1D4 VEE VEE VEE VEE npn13G2 Nx=1

* pair, Nx = 10, no dummies
XP10Q1 P10_C1 P10_B1 P10_E VEE npn13G2 Nx=10
XP10Q2 P10_C2 P10_B2 P10_E VEE npn13G2 Nx=10

* tail, Nx = 1, 100 ohm rppd at 2 mA as four 400 ohm strips
XT1Q T1_C T1_B T1_E VEE npn13G2 Nx=1
XT1R1 T1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XT1R2 T1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XT1R3 T1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XT1R4 T1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* tail, Nx = 10, 1000 ohm rppd at 0.2 mA
XT10Q T10_C T10_B T10_E VEE npn13G2 Nx=10
XT10R1 T10_E VEE VEE rppd w=0.5e-6 l=1.695e-6 m=1 b=0

* tail, Nx = 1, 10 ohm rsil at 2 mA as two 20 ohm strips
XTSQ TS_C TS_B TS_E VEE npn13G2 Nx=1
XTSR1 TS_E VEE VEE rsil w=0.8e-6 l=1.025e-6 m=1
XTSR2 TS_E VEE VEE rsil w=0.8e-6 l=1.025e-6 m=1

* loads, 150 ohm rppd as five 750 ohm strips a side
XL1A1 L1_P L1_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1A2 L1_P L1_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1A3 L1_P L1_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1A4 L1_P L1_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1A5 L1_P L1_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1B1 L1_P L1_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1B2 L1_P L1_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1B3 L1_P L1_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1B4 L1_P L1_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XL1B5 L1_P L1_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0

* loads, 2000 ohm rppd as one strip a side
XL2A L2_P L2_N1 VEE rppd w=0.5e-6 l=3.665e-6 m=1 b=0
XL2B L2_P L2_N2 VEE rppd w=0.5e-6 l=3.665e-6 m=1 b=0

* loads, 20 ohm rsil as two 40 ohm strips a side
XLSA1 LS_P LS_N1 VEE rsil w=0.8e-6 l=3.37e-6 m=1
XLSA2 LS_P LS_N1 VEE rsil w=0.8e-6 l=3.37e-6 m=1
XLSB1 LS_P LS_N2 VEE rsil w=0.8e-6 l=3.37e-6 m=1
XLSB2 LS_P LS_N2 VEE rsil w=0.8e-6 l=3.37e-6 m=1

* followers, Nx = 1 with 1200 ohm and Nx = 10 with 5000 ohm rppd pull-downs
XF1Q F1_C F1_B F1_E VEE npn13G2 Nx=1
XF1R F1_E VEE VEE rppd w=1e-6 l=4.4e-6 m=1 b=0
XF10Q F10_C F10_B F10_E VEE npn13G2 Nx=10
XF10R F10_E VEE VEE rppd w=0.5e-6 l=9.57e-6 m=1 b=0
.ends cml_primitives
