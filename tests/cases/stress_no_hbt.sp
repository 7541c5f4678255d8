* a buffer whose switching devices are missing
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
RL1 VCC Y 150
RL2 VCC Y_N 150
RA A VEE 10k
RAN A_N VEE 10k
RB VB VEE 10k
.ends cml_buf_1
