* dycml_xor2_1 fed by full-swing data

* Four cells under test share one clock. Each holds its data for the first
* cycles and then changes it once, in a history where A falls. These four
* gave the lowest swings of all twelve changes in scratch runs at ss.
*   cell 1  (a, b) = 10 to 01
*   cell 2  (a, b) = 10 to 00
*   cell 3  (a, b) = 11 to 01
*   cell 4  (a, b) = 11 to 00
* The data change a time "offset" after the clock's fall that ends the
* first cycles. The clock may stop low for "gap" before its last cycles.
.param per=10n tclk=50p tdata=50p sel=0 first=100 gap=0 after=2 offset=0.46n
.param change={first*per+tclk/2+offset}

* supplies and select
vdd vdd 0 {vdd}
vss vss 0 0
vsel sel 0 {sel*vdd}

* clock at the cells, its first cycles and then its last ones
vclk_first clk clk_last pulse(0 {vdd} {per/2} {tclk} {tclk} {per/2-tclk} {per} {first})
vclk_last clk_last 0 pulse(0 {vdd} {per/2+first*per+gap} {tclk} {tclk} {per/2-tclk} {per} {after})

* data bits, each into an sg13g2_buf_1 and an sg13g2_inv_1
vda1 da1 0 pwl(0 {vdd} {change} {vdd} {change+tdata} 0)
vdb1 db1 0 pwl(0 0 {change} 0 {change+tdata} {vdd})
vda2 da2 0 pwl(0 {vdd} {change} {vdd} {change+tdata} 0)
vdb2 db2 0 0
vda3 da3 0 pwl(0 {vdd} {change} {vdd} {change+tdata} 0)
vdb3 db3 0 {vdd}
vda4 da4 0 pwl(0 {vdd} {change} {vdd} {change+tdata} 0)
vdb4 db4 0 pwl(0 {vdd} {change} {vdd} {change+tdata} 0)
xbuf_a1 a1 da1 vdd vss sg13g2_buf_1
xinv_a1 a1_n da1 vdd vss sg13g2_inv_1
xbuf_b1 b1 db1 vdd vss sg13g2_buf_1
xinv_b1 b1_n db1 vdd vss sg13g2_inv_1
xbuf_a2 a2 da2 vdd vss sg13g2_buf_1
xinv_a2 a2_n da2 vdd vss sg13g2_inv_1
xbuf_b2 b2 db2 vdd vss sg13g2_buf_1
xinv_b2 b2_n db2 vdd vss sg13g2_inv_1
xbuf_a3 a3 da3 vdd vss sg13g2_buf_1
xinv_a3 a3_n da3 vdd vss sg13g2_inv_1
xbuf_b3 b3 db3 vdd vss sg13g2_buf_1
xinv_b3 b3_n db3 vdd vss sg13g2_inv_1
xbuf_a4 a4 da4 vdd vss sg13g2_buf_1
xinv_a4 a4_n da4 vdd vss sg13g2_inv_1
xbuf_b4 b4 db4 vdd vss sg13g2_buf_1
xinv_b4 b4_n db4 vdd vss sg13g2_inv_1

* cells under test
xdut1 a1 a1_n b1 b1_n x1 x1_n clk sel vdd vss dycml_xor2_1
xdut2 a2 a2_n b2 b2_n x2 x2_n clk sel vdd vss dycml_xor2_1
xdut3 a3 a3_n b3 b3_n x3 x3_n clk sel vdd vss dycml_xor2_1
xdut4 a4 a4_n b4 b4_n x4 x4_n clk sel vdd vss dycml_xor2_1
cx1 x1 0 2f
cx1_n x1_n 0 2f
cx2 x2 0 2f
cx2_n x2_n 0 2f
cx3 x3 0 2f
cx3_n x3_n 0 2f
cx4 x4 0 2f
cx4_n x4_n 0 2f

.control
option method=gear reltol=1e-5 trtol=1

* Each run saves from just before the last rise of its first cycles, so
* that the figure script skips that evaluation and judges the rest.

* 0.4 V setting, data held 100 cycles, changed 2.5 ns before CLK rises
* The offset leaves about 0.1 ns for the source's edge and the kit cells.
alterparam sel=0
alterparam first=100
alterparam gap=0
alterparam offset=2.38n
reset
tran 10p 1021n 994n 100p
wrdata early_0v4_1.txt v(clk) v(a1) v(b1) v(x1) v(x1_n)
wrdata early_0v4_2.txt v(clk) v(a2) v(b2) v(x2) v(x2_n)
wrdata early_0v4_3.txt v(clk) v(a3) v(b3) v(x3) v(x3_n)
wrdata early_0v4_4.txt v(clk) v(a4) v(b4) v(x4) v(x4_n)

* time the latest input pin before CLK's rise
let half = 0.5 * v(vdd)[0]
meas tran pin_rise when v(clk)=$&half rise=2
meas tran pin_a when v(a1)=$&half fall=1
meas tran pin_a_n when v(a1_n)=$&half rise=1
meas tran pin_b when v(b1)=$&half rise=1
meas tran pin_b_n when v(b1_n)=$&half fall=1
let pins = vector(4)
let pins[0] = pin_a
let pins[1] = pin_a_n
let pins[2] = pin_b
let pins[3] = pin_b_n
let early_lead_ns = (pin_rise - vecmax(pins)) * 1e9
print early_lead_ns

* both settings, data held 100 cycles, changed late after CLK falls
* The offset puts the latest pin 0.5 ns or more after CLK's fall at tt and ss.
foreach setting 0 1
  alterparam sel=$setting
  alterparam first=100
  alterparam gap=0
  alterparam offset=0.46n
  reset
  tran 10p 1021n 994n 100p
  if $setting = 0
    wrdata late_0v4_1.txt v(clk) v(a1) v(b1) v(x1) v(x1_n)
    wrdata late_0v4_2.txt v(clk) v(a2) v(b2) v(x2) v(x2_n)
    wrdata late_0v4_3.txt v(clk) v(a3) v(b3) v(x3) v(x3_n)
    wrdata late_0v4_4.txt v(clk) v(a4) v(b4) v(x4) v(x4_n)
  else
    wrdata late_0v8_1.txt v(clk) v(a1) v(b1) v(x1) v(x1_n)
    wrdata late_0v8_2.txt v(clk) v(a2) v(b2) v(x2) v(x2_n)
    wrdata late_0v8_3.txt v(clk) v(a3) v(b3) v(x3) v(x3_n)
    wrdata late_0v8_4.txt v(clk) v(a4) v(b4) v(x4) v(x4_n)
  end

  * time the latest input pin from CLK's fall
  let half = 0.5 * v(vdd)[0]
  meas tran clock_fall when v(clk)=$&half fall=1
  meas tran pin_a1 when v(a1)=$&half fall=1
  meas tran pin_a1_n when v(a1_n)=$&half rise=1
  meas tran pin_b1 when v(b1)=$&half rise=1
  meas tran pin_b1_n when v(b1_n)=$&half fall=1
  meas tran pin_a4 when v(a4)=$&half fall=1
  meas tran pin_b4 when v(b4)=$&half fall=1
  let pins = vector(6)
  let pins[0] = pin_a1
  let pins[1] = pin_a1_n
  let pins[2] = pin_b1
  let pins[3] = pin_b1_n
  let pins[4] = pin_a4
  let pins[5] = pin_b4
  let late_data_ns = (vecmax(pins) - clock_fall) * 1e9
  print late_data_ns
end

* both settings, the clock stopped low 10 us, data changed at the stop's start
foreach setting 0 1
  alterparam sel=$setting
  alterparam first=3
  alterparam gap=10u
  alterparam offset=0.46n
  reset
  tran 10p 10051n 24n 200p
  if $setting = 0
    wrdata stop_0v4_1.txt v(clk) v(a1) v(b1) v(x1) v(x1_n)
    wrdata stop_0v4_2.txt v(clk) v(a2) v(b2) v(x2) v(x2_n)
    wrdata stop_0v4_3.txt v(clk) v(a3) v(b3) v(x3) v(x3_n)
    wrdata stop_0v4_4.txt v(clk) v(a4) v(b4) v(x4) v(x4_n)
  else
    wrdata stop_0v8_1.txt v(clk) v(a1) v(b1) v(x1) v(x1_n)
    wrdata stop_0v8_2.txt v(clk) v(a2) v(b2) v(x2) v(x2_n)
    wrdata stop_0v8_3.txt v(clk) v(a3) v(b3) v(x3) v(x3_n)
    wrdata stop_0v8_4.txt v(clk) v(a4) v(b4) v(x4) v(x4_n)
  end
end
.endc
.end
