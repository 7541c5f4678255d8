* a gallery of primitives at the ends of their ranges, drawn here with kit devices alone
.subckt cml_primitives LOAD_150_P LOAD_150_N1 LOAD_150_N2 LOAD_2K_P LOAD_2K_N1 LOAD_2K_N2
+ TAIL_NX1_C TAIL_NX1_B TAIL_NX1_E TAIL_NX4_C TAIL_NX4_B TAIL_NX4_E FOLLOWER_NX1_C FOLLOWER_NX1_B FOLLOWER_NX1_E
+ PAIR_NX1_C1 PAIR_NX1_C2 PAIR_NX1_B1 PAIR_NX1_B2 PAIR_NX1_E PAIR_NX10_C1 PAIR_NX10_C2 PAIR_NX10_B1 PAIR_NX10_B2 PAIR_NX10_E VEE
* loads
XR1 LOAD_150_P LOAD_150_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR2 LOAD_150_P LOAD_150_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR3 LOAD_150_P LOAD_150_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR4 LOAD_150_P LOAD_150_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR5 LOAD_150_P LOAD_150_N1 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR6 LOAD_150_P LOAD_150_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR7 LOAD_150_P LOAD_150_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR8 LOAD_150_P LOAD_150_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR9 LOAD_150_P LOAD_150_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR10 LOAD_150_P LOAD_150_N2 VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XR11 LOAD_2K_P LOAD_2K_N1 VEE rppd w=0.5e-6 l=3.665e-6 m=1 b=0
XR12 LOAD_2K_P LOAD_2K_N2 VEE rppd w=0.5e-6 l=3.665e-6 m=1 b=0
* tails
XQ1 TAIL_NX1_C TAIL_NX1_B TAIL_NX1_E VEE npn13G2 Nx=1
XR13 TAIL_NX1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR14 TAIL_NX1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR15 TAIL_NX1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR16 TAIL_NX1_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XQ2 TAIL_NX4_C TAIL_NX4_B TAIL_NX4_E VEE npn13G2 Nx=4
XR17 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR18 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR19 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR20 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR21 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR22 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR23 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR24 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR25 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR26 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR27 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR28 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR29 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR30 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR31 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XR32 TAIL_NX4_E VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
* follower
XQ3 FOLLOWER_NX1_C FOLLOWER_NX1_B FOLLOWER_NX1_E VEE npn13G2 Nx=1
XR33 FOLLOWER_NX1_E VEE VEE rppd w=0.5e-6 l=2.085e-6 m=1 b=0
* pairs
XQ4 PAIR_NX1_C1 PAIR_NX1_B1 PAIR_NX1_E VEE npn13G2 Nx=1
XQ5 PAIR_NX1_C2 PAIR_NX1_B2 PAIR_NX1_E VEE npn13G2 Nx=1
XQ6 PAIR_NX10_C1 PAIR_NX10_B1 PAIR_NX10_E VEE npn13G2 Nx=10
XQ7 PAIR_NX10_C2 PAIR_NX10_B2 PAIR_NX10_E VEE npn13G2 Nx=10
.ends cml_primitives
