* cml_bias_1 with one cml_buf_1 tail on its VB, with a row of 27, and with one tail more

* supplies, each measured buffer returning through its own VEE source
vcc vcc 0 {vdd}
veelone vee_lone 0 0
veerow vee_row 0 0
veeover vee_over 0 0

* static inputs at the library levels
va a 0 {vdd}
van a_n 0 {vdd - 0.3}

* one tail on its own endcap
xbiaslone vblone vcc 0 cml_bias_1
xlone a a_n yl yl_n vblone vcc vee_lone cml_buf_1

* 27 tails on one endcap, the first measured with its base current through vbaserow
xbiasrow vbrow vcc 0 cml_bias_1
vbaserow vbrow vbrow_dut 0
xrow01 a a_n yr01 yr_n01 vbrow_dut vcc vee_row cml_buf_1
xrow02 a a_n yr02 yr_n02 vbrow vcc 0 cml_buf_1
xrow03 a a_n yr03 yr_n03 vbrow vcc 0 cml_buf_1
xrow04 a a_n yr04 yr_n04 vbrow vcc 0 cml_buf_1
xrow05 a a_n yr05 yr_n05 vbrow vcc 0 cml_buf_1
xrow06 a a_n yr06 yr_n06 vbrow vcc 0 cml_buf_1
xrow07 a a_n yr07 yr_n07 vbrow vcc 0 cml_buf_1
xrow08 a a_n yr08 yr_n08 vbrow vcc 0 cml_buf_1
xrow09 a a_n yr09 yr_n09 vbrow vcc 0 cml_buf_1
xrow10 a a_n yr10 yr_n10 vbrow vcc 0 cml_buf_1
xrow11 a a_n yr11 yr_n11 vbrow vcc 0 cml_buf_1
xrow12 a a_n yr12 yr_n12 vbrow vcc 0 cml_buf_1
xrow13 a a_n yr13 yr_n13 vbrow vcc 0 cml_buf_1
xrow14 a a_n yr14 yr_n14 vbrow vcc 0 cml_buf_1
xrow15 a a_n yr15 yr_n15 vbrow vcc 0 cml_buf_1
xrow16 a a_n yr16 yr_n16 vbrow vcc 0 cml_buf_1
xrow17 a a_n yr17 yr_n17 vbrow vcc 0 cml_buf_1
xrow18 a a_n yr18 yr_n18 vbrow vcc 0 cml_buf_1
xrow19 a a_n yr19 yr_n19 vbrow vcc 0 cml_buf_1
xrow20 a a_n yr20 yr_n20 vbrow vcc 0 cml_buf_1
xrow21 a a_n yr21 yr_n21 vbrow vcc 0 cml_buf_1
xrow22 a a_n yr22 yr_n22 vbrow vcc 0 cml_buf_1
xrow23 a a_n yr23 yr_n23 vbrow vcc 0 cml_buf_1
xrow24 a a_n yr24 yr_n24 vbrow vcc 0 cml_buf_1
xrow25 a a_n yr25 yr_n25 vbrow vcc 0 cml_buf_1
xrow26 a a_n yr26 yr_n26 vbrow vcc 0 cml_buf_1
xrow27 a a_n yr27 yr_n27 vbrow vcc 0 cml_buf_1

* 28 tails on another endcap
xbiasover vbover vcc 0 cml_bias_1
xover01 a a_n yo01 yo_n01 vbover vcc vee_over cml_buf_1
xover02 a a_n yo02 yo_n02 vbover vcc 0 cml_buf_1
xover03 a a_n yo03 yo_n03 vbover vcc 0 cml_buf_1
xover04 a a_n yo04 yo_n04 vbover vcc 0 cml_buf_1
xover05 a a_n yo05 yo_n05 vbover vcc 0 cml_buf_1
xover06 a a_n yo06 yo_n06 vbover vcc 0 cml_buf_1
xover07 a a_n yo07 yo_n07 vbover vcc 0 cml_buf_1
xover08 a a_n yo08 yo_n08 vbover vcc 0 cml_buf_1
xover09 a a_n yo09 yo_n09 vbover vcc 0 cml_buf_1
xover10 a a_n yo10 yo_n10 vbover vcc 0 cml_buf_1
xover11 a a_n yo11 yo_n11 vbover vcc 0 cml_buf_1
xover12 a a_n yo12 yo_n12 vbover vcc 0 cml_buf_1
xover13 a a_n yo13 yo_n13 vbover vcc 0 cml_buf_1
xover14 a a_n yo14 yo_n14 vbover vcc 0 cml_buf_1
xover15 a a_n yo15 yo_n15 vbover vcc 0 cml_buf_1
xover16 a a_n yo16 yo_n16 vbover vcc 0 cml_buf_1
xover17 a a_n yo17 yo_n17 vbover vcc 0 cml_buf_1
xover18 a a_n yo18 yo_n18 vbover vcc 0 cml_buf_1
xover19 a a_n yo19 yo_n19 vbover vcc 0 cml_buf_1
xover20 a a_n yo20 yo_n20 vbover vcc 0 cml_buf_1
xover21 a a_n yo21 yo_n21 vbover vcc 0 cml_buf_1
xover22 a a_n yo22 yo_n22 vbover vcc 0 cml_buf_1
xover23 a a_n yo23 yo_n23 vbover vcc 0 cml_buf_1
xover24 a a_n yo24 yo_n24 vbover vcc 0 cml_buf_1
xover25 a a_n yo25 yo_n25 vbover vcc 0 cml_buf_1
xover26 a a_n yo26 yo_n26 vbover vcc 0 cml_buf_1
xover27 a a_n yo27 yo_n27 vbover vcc 0 cml_buf_1
xover28 a a_n yo28 yo_n28 vbover vcc 0 cml_buf_1

* At 125 C the operating point of this many HBTs fails Newton and dynamic gmin stepping and takes
* minutes of true gmin stepping. A 1 Tohm shunt on every node lets it converge in seconds, and
* carries picoamps against the microamps of a base.
.options rshunt=1e12

.control
set num_threads=1
op

* figures
let lone_tail_ma = i(veelone) * 1e3
let tail_ma = i(veerow) * 1e3
let base_ua = i(vbaserow) * 1e6
let vb_lone_v = v(vblone)
let vb_v = v(vbrow)
let over_tail_ma = i(veeover) * 1e3
print lone_tail_ma
print tail_ma
print base_ua
print vb_lone_v
print vb_v
print over_tail_ma
.endc

.end
