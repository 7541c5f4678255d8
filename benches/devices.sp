npn13G2 device bench: VBE over temperature and the fT peak, hbt_typ
.lib cornerHBT.lib hbt_typ

* common base, collector 1.0 V above the base
vcb cb 0 1.0
veb eb 0 -0.8
xqb cb 0 eb 0 npn13G2 Nx=1

* common emitter, VCE = 1.0 V
vce ce 0 1.0
vbe be 0 dc 0.8 ac 1
xqe ce be 0 0 npn13G2 Nx=1

.control
set num_threads=1

* VBE at 1 mA and 2 mA collector current
foreach celsius -40 25 125
  option temp=$celsius
  set tag = $celsius
  if $celsius < 0
    set tag = m40
  end

  dc veb -0.6 -1.1 -0.5m
  let ic = -i(vcb)
  let vbe = -v(eb)
  meas dc vbe_vcb1_1ma_{$tag}c_v find vbe when ic=1m
  meas dc vbe_vcb1_2ma_{$tag}c_v find vbe when ic=2m

  dc vbe 0.6 1.1 0.5m
  let ic = -i(vce)
  meas dc vbe_vce1_1ma_{$tag}c_v find v(be) when ic=1m
  meas dc vbe_vce1_2ma_{$tag}c_v find v(be) when ic=2m
end

* fT peak at VCE = 1.2 V, 25 C, from the unity crossing of h21
option temp=25
alter vce dc = 1.2
set ft_best = 0
set ic_best = 0
foreach bias 0.880 0.890 0.900 0.905 0.910 0.915 0.920 0.925 0.930 0.935 0.940 0.945 0.950 0.960 0.970
  alter vbe dc = $bias
  op
  let ic = -i(vce)
  set ic_now = $&ic
  ac dec 20 1e10 4e12
  let h21 = mag(i(vce)/i(vbe))
  meas ac ft_hz when h21=1
  if ft_hz > $ft_best
    set ft_best = $&ft_hz
    set ic_best = $ic_now
  end
end
let ft_peak_ghz = $ft_best/1e9
let ft_peak_ic_ma = $ic_best*1e3
print ft_peak_ghz ft_peak_ic_ma
.endc
.end
