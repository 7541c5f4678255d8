* cml_bias_1: row bias endcap, VBE/R and delta-VBE/R reference with a follower onto VB
.subckt cml_bias_1 VB VCC VEE
* lift diode, keeps the reference VCE under 1.4 V
QQ1 VCC VCC REFC VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1

* reference, tail device and RE over the sense resistor
QQ2 REFC REF REFE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRE1 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE2 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE3 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
RRE4 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1

* sense resistor, 530 ohm as three 1591 ohm strips
RRS1 SENSE VEE 1.6054k $SUB=VEE $[rppd] w=0.6e-6 l=3.47e-6 b=0 m=1
RRS2 SENSE VEE 1.6054k $SUB=VEE $[rppd] w=0.6e-6 l=3.47e-6 b=0 m=1
RRS3 SENSE VEE 1.6054k $SUB=VEE $[rppd] w=0.6e-6 l=3.47e-6 b=0 m=1

* sense device and its pull-up
QQ3 SENSEC SENSE VEE VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRD REF SENSEC 2.6578k $SUB=VEE $[rppd] w=0.5e-6 l=4.9e-6 b=0 m=1
RRP VCC REF 3.5724k $SUB=VEE $[rppd] w=0.5e-6 l=6.68e-6 b=0 m=1

* delta-VBE sink on the sense node
* Q5's eight emitters share Q3's base-emitter voltage at a lower current density, so the drop
* on RW is their VBE difference. Its current rises with temperature and offsets the fall of VBE/RS.
QQ5 SENSE SENSE WE VEE npn13G2 le=900e-9 we=70.0n Nx=8 m=1
RRW1 WE VEE 380.53 $SUB=VEE $[rppd] w=0.6e-6 l=0.615e-6 b=0 m=1
RRW2 WE VEE 380.53 $SUB=VEE $[rppd] w=0.6e-6 l=0.615e-6 b=0 m=1
RRW3 WE VEE 380.53 $SUB=VEE $[rppd] w=0.6e-6 l=0.615e-6 b=0 m=1
RRW4 WE VEE 380.53 $SUB=VEE $[rppd] w=0.6e-6 l=0.615e-6 b=0 m=1
RRW5 WE VEE 380.53 $SUB=VEE $[rppd] w=0.6e-6 l=0.615e-6 b=0 m=1

* follower onto VB, collector resistor and bleed
QQ4 FC REF VB VEE npn13G2 le=900e-9 we=70.0n Nx=1 m=1
RRC VCC FC 3.0329k $SUB=VEE $[rppd] w=0.5e-6 l=5.63e-6 b=0 m=1
RRB VB VEE 3.8139k $SUB=VEE $[rppd] w=0.5e-6 l=7.15e-6 b=0 m=1
.ends cml_bias_1
