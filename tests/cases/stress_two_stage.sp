* two switching stages in one cell, in extracted style with a subcircuit inside
.subckt stage A A_N Y Y_N VB VCC VEE
X0 Y_N A a_n7_n90# VEE npn13g2 le=0.9u we=70n
X1 Y A_N a_n7_n90# VEE npn13g2 le=0.9u we=70n
X2 a_n7_n90# VB te VEE npn13g2 le=0.9u we=70n
R0 te VEE 100
R1 VCC Y 150
R2 VCC Y_N 150
C0 A VEE 0.5f $ **FLOATING
.ends stage
.subckt cml_pair_1 D D_N CK CK_N Y Y_N VB VCC VEE
xa D D_N m m_n VB VCC VEE stage
xb CK CK_N y0 y0_n VB VCC VEE stage
R3 m Y 10
R4 m_n Y_N 10
.ends cml_pair_1
