* a buffer whose outputs never move
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
VY Y VEE 2.9
VYN Y_N VEE 2.7
.ends cml_buf_1
