* an ideal buffer of 3 ps delay with an output offset of {skew}, so rise and fall differ
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
EP yp VEE A VEE 1
EN yn_in VEE A_N VEE 1
VOFF yn yn_in {skew}
TP yp VEE Y VEE z0=50 td=3p
TN yn VEE Y_N VEE z0=50 td=3p
RP Y VEE 50
RN Y_N VEE 50
.ends cml_buf_1
