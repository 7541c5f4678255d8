* a single-ended stage, no partner for its input
.subckt cml_half_1 A Y VB VCC VEE
XQ1 Y A TE VEE npn13G2 Nx=1
XQ4 TE VB VEE VEE npn13G2 Nx=1
RL VCC Y 150
.ends cml_half_1
