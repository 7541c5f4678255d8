* cml_buf_1: CML buffer, Nx = 1, 2 mA tail, 300 mV swing
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
* switching pair
QQ1 Y_N A EP VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
QQ2 Y A_N EP VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* level shift, keeps the tail's VCE under 1.4 V
QQ3 EP EP TC VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* tail source, RE = 100 ohm as four 400 ohm strips
QQ4 TC VB TE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRE1 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE2 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE3 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE4 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1

* loads, RL = 150 ohm as five 750 ohm strips a side
RRL1 VCC Y_N 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL2 VCC Y_N 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL3 VCC Y_N 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL4 VCC Y_N 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL5 VCC Y_N 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL6 VCC Y 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL7 VCC Y 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL8 VCC Y 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL9 VCC Y 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
RRL10 VCC Y 756.6 $SUB=VEE $[rppd] w=0.5e-6 l=1.2e-6 b=0 m=1
.ends cml_buf_1
