* dycml_buf_1 swing and evaluation time

* the second level is the cell under test, fed by a first-level buffer
.param per=10n tclk=50p td=2.5n lag=0.1n load=2f sel=0

* supplies and select
vdd vdd 0 {vdd}
vss vss 0 0
vsel sel 0 {sel*vdd}

* clocks of the two levels by the clock-delay rule
vclk1 clk1 0 pulse(0 {vdd} {per/2} {tclk} {tclk} {per/2-tclk} {per})
vclk2 clk2 0 pulse(0 {vdd} {per/2+td} {tclk} {tclk} {per/2-td+lag-tclk} {per})

* data, changed while clk1 is low: a = 0 1 1 0 0
va a 0 pwl(0 0 {per+0.1n} 0 {per+0.15n} {vdd} {3*per+0.1n} {vdd} {3*per+0.15n} 0)
van a_n 0 pwl(0 {vdd} {per+0.1n} {vdd} {per+0.15n} 0 {3*per+0.1n} 0 {3*per+0.15n} {vdd})

* first level, a buffer of the data bit with the XOR bench's extra load
xfirst_a a a_n in_a in_a_n clk1 sel vdd vss dycml_buf_1
cin_a in_a 0 1.5f
cin_a_n in_a_n 0 1.5f

* cell under test
xdut in_a in_a_n x x_n clk2 sel vdd vss dycml_buf_1
cx x 0 {load}
cx_n x_n 0 {load}

.control
option method=gear reltol=1e-5 trtol=1

* 0.4 V setting at 100 MHz
* The third column is VSS, so the figure script expects X = A.
alterparam sel=0
alterparam per=10n
reset
tran 10p 51n 0 50p
wrdata swing_0v4_100mhz.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.8 V setting at 100 MHz
alterparam sel=1
alterparam per=10n
reset
tran 10p 51n 0 50p
wrdata swing_0v8_100mhz.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.4 V setting at 10 MHz
alterparam sel=0
alterparam per=100n
reset
tran 10p 501n 0 200p
wrdata swing_0v4_10mhz.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.8 V setting at 10 MHz
alterparam sel=1
alterparam per=100n
reset
tran 10p 501n 0 200p
wrdata swing_0v8_10mhz.txt v(clk2) v(a) v(vss) v(x) v(x_n)
.endc
.end
