* buffer stack at schematic level: tail stress with and without the level-shift diode
.param vdd=3.15 vb=1.033 diode=1
VCC vcc 0 {vdd}
VB vb 0 {vb}
VA a 0 {vdd}
VAN an 0 {vdd-0.3}
R1 vcc yn 150
R2 vcc y 150
X1 yn a ep 0 npn13G2 Nx=1
X2 y an ep 0 npn13G2 Nx=1
XSHIFT ep tc 0 SHIFT
X4 tc vb te 0 npn13G2 Nx=1
RE te 0 100
.control
op
let vce_tail_v = v(tc) - v(te)
let vbc_tail_v = v(vb) - v(tc)
print vce_tail_v vbc_tail_v
.endc
.end
