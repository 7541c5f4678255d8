* flat netlist shaped as signoff extract writes it, with made-up wiring
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
Cw0 mq VEE 2.0e-15
Cw1 mq mq_n 1.0e-15
Cw2 mq_n VEE 1500a
Cw3 Q VEE 3f
Cw4 Q Q_N
+ 0.5f
Cw5 Q_N VCC 2.5e-15
Cw6 ckf VEE 2.0e-15
Cw7 ckf_n VB 1.0e-15
Cw8 ckf ckf_n 0.25f
Cw9 mq mq 1e-15
.ends cml_dff_1
