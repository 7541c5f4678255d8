* cml_bias_1: row bias endcap, VBE/R and delta-VBE/R reference with a follower onto VB
.subckt cml_bias_1 VB VCC VEE
* lift diode, keeps the reference VCE under 1.4 V
XQ1 VCC VCC REFC VEE npn13G2 Nx=1

* reference, tail device and RE over the sense resistor
XQ2 REFC REF REFE VEE npn13G2 Nx=1
XRE1 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE2 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE3 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE4 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* sense resistor, 530 ohm as three 1591 ohm strips
XRS1 SENSE VEE VEE rppd w=0.6e-6 l=3.47e-6 m=1 b=0
XRS2 SENSE VEE VEE rppd w=0.6e-6 l=3.47e-6 m=1 b=0
XRS3 SENSE VEE VEE rppd w=0.6e-6 l=3.47e-6 m=1 b=0

* sense device and its pull-up
XQ3 SENSEC SENSE VEE VEE npn13G2 Nx=1
XRD REF SENSEC VEE rppd w=0.5e-6 l=4.9e-6 m=1 b=0
XRP VCC REF VEE rppd w=0.5e-6 l=6.68e-6 m=1 b=0

* delta-VBE sink on the sense node
* Q5's eight emitters share Q3's base-emitter voltage at a lower current density, so the drop
* on RW is their VBE difference. Its current rises with temperature and offsets the fall of VBE/RS.
XQ5 SENSE SENSE WE VEE npn13G2 Nx=8
XRW1 WE VEE VEE rppd w=0.6e-6 l=0.615e-6 m=1 b=0
XRW2 WE VEE VEE rppd w=0.6e-6 l=0.615e-6 m=1 b=0
XRW3 WE VEE VEE rppd w=0.6e-6 l=0.615e-6 m=1 b=0
XRW4 WE VEE VEE rppd w=0.6e-6 l=0.615e-6 m=1 b=0
XRW5 WE VEE VEE rppd w=0.6e-6 l=0.615e-6 m=1 b=0

* follower onto VB, collector resistor and bleed
XQ4 FC REF VB VEE npn13G2 Nx=1
XRC VCC FC VEE rppd w=0.5e-6 l=5.63e-6 m=1 b=0
XRB VB VEE VEE rppd w=0.5e-6 l=7.15e-6 m=1 b=0
.ends cml_bias_1
