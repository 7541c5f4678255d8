cml_bias_1 bench: mirrored tail current and start-up from a VCC ramp

* supplies
vee VEE 0 0
vcc VCC 0 dc {vdd} pwl(0 0 1n {vdd})
vcc1n VCC1N 0 pwl(0 0 1n {vdd})
vcc10u VCC10U 0 pwl(0 0 10u {vdd})

* steady bias, a cml_buf_1 tail with its collector at a typical level
xbias VB VCC VEE cml_bias_1
vt VT VEE {vdd - 1.8}
xq VT VB TE VEE npn13G2 Nx=1
xre1 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre2 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre3 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre4 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* start-up after a 1 ns ramp
xbias1n VB1N VCC1N VEE cml_bias_1
vt1n VT1N VEE {vdd - 1.8}
xq1n VT1N VB1N TE1N VEE npn13G2 Nx=1
xre1n1 TE1N VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre1n2 TE1N VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre1n3 TE1N VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre1n4 TE1N VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* start-up after a 10 us ramp
xbias10u VB10U VCC10U VEE cml_bias_1
vt10u VT10U VEE {vdd - 1.8}
xq10u VT10U VB10U TE10U VEE npn13G2 Nx=1
xre10u1 TE10U VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre10u2 TE10U VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre10u3 TE10U VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0
xre10u4 TE10U VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0

* The HBT charges are far below the default chgtol of 10 fC, so the step control ignores
* them and the ramps from zero abort with a NaN in the self-heating node. Tighten both.
.options chgtol=1e-16 trtol=1

.control
set num_threads=1

* tail current
op
let tail_ma = -i(vt) * 1e3
let vb_v = v(VB)
print tail_ma
print vb_v

* start-up from all nodes at zero, each copy read at the end of its own run
tran 0.1n 100n 0 1n uic
let last = length(time) - 1
let tail = -i(vt1n)[last] * 1e3
set fast_ma = $&tail
tran 1n 12u 0 10n uic
let last = length(time) - 1
let startup_10us_ma = -i(vt10u)[last] * 1e3
let startup_1ns_ma = $fast_ma
print startup_1ns_ma
print startup_10us_ma
let fast_ok = (startup_1ns_ma ge 1.6) and (startup_1ns_ma le 2.4)
let slow_ok = (startup_10us_ma ge 1.6) and (startup_10us_ma le 2.4)
let startup_ok = fast_ok and slow_ok
print startup_ok
.endc

.end
