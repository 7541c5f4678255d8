* cml_buf_1 with both devices called as X subcircuits, the form that the kit's LVS reader takes for empty black boxes
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
* switching pair
XQ1 Y_N A EP VEE npn13G2 Nx=1
XQ2 Y A_N EP VEE npn13G2 Nx=1

* level shift, keeps the tail's VCE under 1.4 V
XQ3 EP EP TC VEE npn13G2 Nx=1

* tail source, RE = 100 ohm as four 400 ohm strips
XQ4 TC VB TE VEE npn13G2 Nx=1
XRE1 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE2 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE3 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE4 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* loads, RL = 150 ohm as five 750 ohm strips a side
XRL1 VCC Y_N VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL2 VCC Y_N VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL3 VCC Y_N VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL4 VCC Y_N VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL5 VCC Y_N VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL6 VCC Y VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL7 VCC Y VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL8 VCC Y VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL9 VCC Y VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
XRL10 VCC Y VEE rppd w=0.5e-6 l=1.2e-6 m=1 b=0
.ends cml_buf_1
