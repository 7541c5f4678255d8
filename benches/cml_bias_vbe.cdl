* cml_bias_1 as it was before the delta-VBE/R part: row bias endcap, VBE/R reference with a follower onto VB
.subckt cml_bias_1 VB VCC VEE
* lift diode, keeps the reference VCE under 1.4 V
XQ1 VCC VCC REFC VEE npn13G2 Nx=1

* reference, tail device and RE over the sense resistor
XQ2 REFC REF REFE VEE npn13G2 Nx=1
XRE1 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE2 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE3 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
XRE4 REFE SENSE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* sense resistor, 388 ohm as four 1550 ohm strips
XRS1 SENSE VEE VEE rppd w=0.6e-6 l=3.38e-6 m=1 b=0
XRS2 SENSE VEE VEE rppd w=0.6e-6 l=3.38e-6 m=1 b=0
XRS3 SENSE VEE VEE rppd w=0.6e-6 l=3.38e-6 m=1 b=0
XRS4 SENSE VEE VEE rppd w=0.6e-6 l=3.38e-6 m=1 b=0

* sense device and its pull-up
XQ3 SENSEC SENSE VEE VEE npn13G2 Nx=1
XRD REF SENSEC VEE rppd w=0.5e-6 l=4.9e-6 m=1 b=0
XRP VCC REF VEE rppd w=0.5e-6 l=6.68e-6 m=1 b=0

* follower onto VB, collector resistor and bleed
XQ4 FC REF VB VEE npn13G2 Nx=1
XRC VCC FC VEE rppd w=0.5e-6 l=5.63e-6 m=1 b=0
XRB VB VEE VEE rppd w=0.5e-6 l=7.15e-6 m=1 b=0
.ends cml_bias_1
