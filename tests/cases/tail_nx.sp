* tail current on the shared VB rail for a given Nx and RE
VC c 0 2.0
VB vb 0 1.108
X4 c vb te 0 npn13G2 Nx={NX}
RE te 0 {RE}
.control
op
let tail_ma = v(te) / {RE} * 1000
print tail_ma
.endc
.end
