* dycml_xor2_1 into the demonstrator's heaviest key-XOR net

* This bench runs at 50 MHz, as the input-load bench does, because the load
* XORs are a third level. It repeats that bench's demonstrator case at the
* 0.4 V setting and adds the 0.8 V setting.
.param per=20n tclk=50p td=2.5n lag=0.1n sel=0 hold=0.4

* supplies and select
vdd vdd 0 {vdd}
vss vss 0 0
vsel sel 0 {sel*vdd}

* clocks of the three levels by the clock-delay rule
vclk1 clk1 0 pulse(0 {vdd} {per/2} {tclk} {tclk} {per/2-tclk} {per})
vclk2 clk2 0 pulse(0 {vdd} {per/2+td} {tclk} {tclk} {per/2-td+lag-tclk} {per})
vclk3 clk3 0 pulse(0 {vdd} {per/2+2*td} {tclk} {tclk} {per/2-2*td+2*lag-tclk} {per})

* data, changed while clk1 is low: (a, b) = 00 10 11 01 00
va a 0 pwl(0 0 {per+0.1n} 0 {per+0.15n} {vdd} {3*per+0.1n} {vdd} {3*per+0.15n} 0)
van a_n 0 pwl(0 {vdd} {per+0.1n} {vdd} {per+0.15n} 0 {3*per+0.1n} 0 {3*per+0.15n} {vdd})
vb b 0 pwl(0 0 {2*per+0.1n} 0 {2*per+0.15n} {vdd} {4*per+0.1n} {vdd} {4*per+0.15n} 0)
vbn b_n 0 pwl(0 {vdd} {2*per+0.1n} {vdd} {2*per+0.15n} 0 {4*per+0.1n} 0 {4*per+0.15n} {vdd})

* Hold the load XOR's other pair at a true level, at the low swing that a
* gate of the same setting would give it, and keep it there through
* precharge.
vhold_high held_high 0 {vdd}
vhold_low held_low 0 {vdd-hold*(1+sel)}

* driver, a second-level XOR fed by two first-level buffers
.subckt driven_xor a a_n b b_n x x_n clk1 clk2 sel vdd vss
xfirst_a a a_n vss vdd in_a in_a_n clk1 sel vdd vss dycml_xor2_1
xfirst_b b b_n vss vdd in_b in_b_n clk1 sel vdd vss dycml_xor2_1
cin_a in_a 0 1.5f
cin_a_n in_a_n 0 1.5f
cin_b in_b 0 1.5f
cin_b_n in_b_n 0 1.5f
xdriver in_a in_a_n in_b in_b_n x x_n clk2 sel vdd vss dycml_xor2_1
.ends

* the demonstrator's heaviest key-XOR net, one A pair, one B pair and two
* 10 um branches on each rail (finding R16)
xdrive_demo a a_n b b_n xd xd_n clk1 clk2 sel vdd vss driven_xor
xload_demo_a xd xd_n held_high held_low load_da load_da_n clk3 sel vdd vss dycml_xor2_1
xload_demo_b held_high held_low xd xd_n load_db load_db_n clk3 sel vdd vss dycml_xor2_1
cwire_demo xd 0 1.86f
cwire_demo_n xd_n 0 1.86f
cload_da load_da 0 2f
cload_da_n load_da_n 0 2f
cload_db load_db 0 2f
cload_db_n load_db_n 0 2f

.control
option method=gear reltol=1e-5 trtol=1

* 0.4 V setting
alterparam sel=0
reset
tran 10p 101n 0 50p
wrdata input_0v4_demo.txt v(clk2) v(a) v(b) v(xd) v(xd_n)

* 0.8 V setting
alterparam sel=1
reset
tran 10p 101n 0 50p
wrdata input_0v8_demo.txt v(clk2) v(a) v(b) v(xd) v(xd_n)
.endc
.end
