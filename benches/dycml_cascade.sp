* dycml_cascade: a second-level XOR between gates, by the clock-delay rule

* The chain runs at 50 MHz. A level's clock rises td = 2.5 ns after the
* level before, so at 100 MHz a third level would get no time to evaluate,
* and the cell under test could not be loaded by a gate. Every gate is
* loaded only by the inputs of the next gates and each net's wiring, which
* is taken as that of dycml_block's routed A nets (1.16 fF to 1.57 fF).
.param per=20n tclk=50p td=2.5n lag=0.1n sel=0 wire=1.2f hold=0.4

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

* Hold the third level's other pair false, at the low swing that a gate
* would give it, through precharge too.
vhold_high held_high 0 {vdd}
vhold_low held_low 0 {vdd-hold}

* first level, XORs that buffer a and b from full-swing data
xfirst_a a a_n vss vdd in_a in_a_n clk1 sel vdd vss dycml_xor2_1
xfirst_b b b_n vss vdd in_b in_b_n clk1 sel vdd vss dycml_xor2_1
cwire_a in_a 0 {wire}
cwire_a_n in_a_n 0 {wire}
cwire_b in_b 0 {wire}
cwire_b_n in_b_n 0 {wire}

* second level, the cell under test
xdut in_a in_a_n in_b in_b_n x x_n clk2 sel vdd vss dycml_xor2_1
cwire_x x 0 {wire}
cwire_x_n x_n 0 {wire}

* third level, the next gate, whose A pair the cell under test drives
xnext x x_n held_low held_high y y_n clk3 sel vdd vss dycml_xor2_1
cwire_y y 0 {wire}
cwire_y_n y_n 0 {wire}

.control
option method=gear reltol=1e-5 trtol=1

* The input files put VSS in the third column, so the figure script expects
* each first-level gate to buffer its data bit.
* 0.4 V setting
alterparam sel=0
reset
tran 10p 101n 0 50p
wrdata swing_0v4_50mhz.txt v(clk2) v(a) v(b) v(x) v(x_n)
wrdata input_0v4_a.txt v(clk1) v(a) v(vss) v(in_a) v(in_a_n)
wrdata input_0v4_b.txt v(clk1) v(b) v(vss) v(in_b) v(in_b_n)

* 0.8 V setting
alterparam sel=1
reset
tran 10p 101n 0 50p
wrdata swing_0v8_50mhz.txt v(clk2) v(a) v(b) v(x) v(x_n)
wrdata input_0v8_a.txt v(clk1) v(a) v(vss) v(in_a) v(in_a_n)
wrdata input_0v8_b.txt v(clk1) v(b) v(vss) v(in_b) v(in_b_n)
.endc
.end
