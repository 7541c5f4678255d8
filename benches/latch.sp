* cml_latch_1 output swing and clock to output at a fan-out of one cml_buf_1

* supplies, the DUT returning through its own VEE source
VCC vcc 0 {vdd}
VEEDUT vee_dut 0 0

* clock high at the start so the operating point is transparent, rising every 400 ps from 400 ps
VCK ck_src 0 pulse({vdd} {vdd - 0.3} 200p 10p 10p 190p 400p)
VCKN ck_n_src 0 pulse({vdd - 0.3} {vdd} 200p 10p 10p 190p 400p)

* data toggling while the clock is low, 100 ps ahead of each rising edge
VD d_src 0 pulse({vdd - 0.3} {vdd} 300p 10p 10p 390p 800p)
VDN d_n_src 0 pulse({vdd} {vdd - 0.3} 300p 10p 10p 390p 800p)

* bias, drivers, DUT and load
xbias vb vcc 0 cml_bias_1
xdrvd d_src d_n_src d d_n vb vcc 0 cml_buf_1
xdrvc ck_src ck_n_src ck ck_n vb vcc 0 cml_buf_1
xdut d d_n ck ck_n q q_n vb vcc vee_dut cml_latch_1
xload q q_n z z_n vb vcc 0 cml_buf_1

.control
set num_threads=1
tran 0.1p 1800p 0 0.5p

* settled levels, late in the transparent phases after the edges at 1200 ps and 1600 ps
meas tran q_high find v(q) at=1390p
meas tran q_low find v(q) at=1790p
meas tran q_n_high find v(q_n) at=1790p
meas tran q_n_low find v(q_n) at=1390p

* clock to output at the differential zero crossings, edges at 1200 ps and 1600 ps
let ck_diff = v(ck) - v(ck_n)
let q_diff = v(q) - v(q_n)
meas tran launch_rise when ck_diff=0 rise=1 td=1100p
meas tran q_rise when q_diff=0 rise=1 td=1100p
meas tran launch_fall when ck_diff=0 rise=1 td=1500p
meas tran q_fall when q_diff=0 fall=1 td=1500p

* figures
let swing_mv = (q_high - q_low) * 1e3
print swing_mv
let swing_mv = (q_n_high - q_n_low) * 1e3
print swing_mv
let ck_q_rise_ps = (q_rise - launch_rise) * 1e12
let ck_q_fall_ps = (q_fall - launch_fall) * 1e12
print ck_q_rise_ps
print ck_q_fall_ps
if ck_q_rise_ps > ck_q_fall_ps
  let ck_q_ps = ck_q_rise_ps
else
  let ck_q_ps = ck_q_fall_ps
end
print ck_q_ps
.endc

.end
