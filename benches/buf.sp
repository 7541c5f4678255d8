* cml_buf_1 swing, tail current and delay at a fan-out of one cml_buf_1

* supplies, the DUT returning through its own VEE source
VCC vcc 0 {vdd}
VEEDUT vee_dut 0 0

* differential stimulus at the library levels, 400 ps period
VA a_src 0 pulse({vdd - 0.3} {vdd} 100p 10p 10p 190p 400p)
VAN a_n_src 0 pulse({vdd} {vdd - 0.3} 100p 10p 10p 190p 400p)

* bias, driver, DUT and load
xbias vb vcc 0 cml_bias_1
xdrv a_src a_n_src a a_n vb vcc 0 cml_buf_1
xdut a a_n y y_n vb vcc vee_dut cml_buf_1
xload y y_n z z_n vb vcc 0 cml_buf_1

.control
set num_threads=1
tran 0.1p 900p

* settled levels, end of the second high and low half periods
meas tran y_high find v(y) at=680p
meas tran y_low find v(y) at=880p
meas tran y_n_high find v(y_n) at=880p
meas tran y_n_low find v(y_n) at=680p
meas tran tail find i(veedut) at=880p

* delay at the differential zero crossings, second edges
let in_diff = v(a) - v(a_n)
let out_diff = v(y) - v(y_n)
meas tran rise trig in_diff val=0 rise=2 targ out_diff val=0 rise=2
meas tran fall trig in_diff val=0 fall=2 targ out_diff val=0 fall=2

* figures
let swing_mv = (y_high - y_low) * 1e3
print swing_mv
let swing_mv = (y_n_high - y_n_low) * 1e3
print swing_mv
let tail_ma = tail * 1e3
print tail_ma
let delay_rise_ps = rise * 1e12
let delay_fall_ps = fall * 1e12
print delay_rise_ps
print delay_fall_ps
if delay_rise_ps > delay_fall_ps
  let delay_ps = delay_rise_ps
else
  let delay_ps = delay_fall_ps
end
print delay_ps
.endc

.end
