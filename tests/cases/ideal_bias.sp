* ideal VB for bench tests, VBE(2 mA) + 0.2 V at 25 C
.subckt cml_bias_1 VB VCC VEE
VREF VB VEE 1.108
.ends cml_bias_1
