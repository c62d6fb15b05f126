* dycml_buf_1 swing at the ends of its load and clock-edge window

* Each end of the load window runs with CLK edges of 20 ps and of 200 ps.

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

* The third column of each file is VSS, so the figure script expects X = A.
* 0.4 V setting, light load, fast clock edge
alterparam sel=0
alterparam load=1.75f
alterparam tclk=20p
reset
tran 10p 51n 0 50p
wrdata window_0v4_light_fast.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.4 V setting, light load, slow clock edge
alterparam sel=0
alterparam load=1.75f
alterparam tclk=200p
reset
tran 10p 51n 0 50p
wrdata window_0v4_light_slow.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.4 V setting, heavy load, fast clock edge
alterparam sel=0
alterparam load=2.25f
alterparam tclk=20p
reset
tran 10p 51n 0 50p
wrdata window_0v4_heavy_fast.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.4 V setting, heavy load, slow clock edge
alterparam sel=0
alterparam load=2.25f
alterparam tclk=200p
reset
tran 10p 51n 0 50p
wrdata window_0v4_heavy_slow.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.8 V setting, light load, fast clock edge
alterparam sel=1
alterparam load=1.75f
alterparam tclk=20p
reset
tran 10p 51n 0 50p
wrdata window_0v8_light_fast.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.8 V setting, light load, slow clock edge
alterparam sel=1
alterparam load=1.75f
alterparam tclk=200p
reset
tran 10p 51n 0 50p
wrdata window_0v8_light_slow.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.8 V setting, heavy load, fast clock edge
alterparam sel=1
alterparam load=2.25f
alterparam tclk=20p
reset
tran 10p 51n 0 50p
wrdata window_0v8_heavy_fast.txt v(clk2) v(a) v(vss) v(x) v(x_n)

* 0.8 V setting, heavy load, slow clock edge
alterparam sel=1
alterparam load=2.25f
alterparam tclk=200p
reset
tran 10p 51n 0 50p
wrdata window_0v8_heavy_slow.txt v(clk2) v(a) v(vss) v(x) v(x_n)
.endc
.end
