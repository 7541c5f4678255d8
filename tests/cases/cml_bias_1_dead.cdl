* cml_bias_1 with its pull-up removed: no path starts the reference, so the cell stays dead
.subckt cml_bias_1 VB VCC VEE
* lift diode, keeps the reference VCE under 1.4 V
QQ1 VCC VCC REFC VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* reference, tail device and RE over the sense resistor
QQ2 REFC REF REFE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRE1 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE2 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE3 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE4 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1

* sense resistor, 388 ohm as four 1550 ohm strips
RRS1 SENSE VEE 1.5668k $SUB=VEE $[rppd] w=0.6e-6 l=3.38e-6 b=0 m=1
RRS2 SENSE VEE 1.5668k $SUB=VEE $[rppd] w=0.6e-6 l=3.38e-6 b=0 m=1
RRS3 SENSE VEE 1.5668k $SUB=VEE $[rppd] w=0.6e-6 l=3.38e-6 b=0 m=1
RRS4 SENSE VEE 1.5668k $SUB=VEE $[rppd] w=0.6e-6 l=3.38e-6 b=0 m=1

QQ3 SENSEC SENSE VEE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRD REF SENSEC 2.4266k $SUB=VEE $[rppd] w=0.5e-6 l=4.45e-6 b=0 m=1

* follower onto VB, collector resistor and bleed
QQ4 FC REF VB VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRC VCC FC 3.0329k $SUB=VEE $[rppd] w=0.5e-6 l=5.63e-6 b=0 m=1
RRB VB VEE 3.8139k $SUB=VEE $[rppd] w=0.5e-6 l=7.15e-6 b=0 m=1
.ends cml_bias_1
