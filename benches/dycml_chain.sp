* dycml_chain: three levels of XOR, buffer and XOR, by the clock-delay rule

* The chain runs at 50 MHz. A level's clock rises td = 2.5 ns after the
* level before, so at 100 MHz a third level would get no time to evaluate.
* Each gate drives the next one's inputs and 1.2 fF of wire, about the
* wiring of dycml_block's routed A nets, and the third level drives only
* its wire. The figures of this bench are recorded without a limit.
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

* the chain, whose third level is measured
xchain_first a a_n b b_n c1 c1_n clk1 sel vdd vss dycml_xor2_1
cwire_c1 c1 0 {wire}
cwire_c1_n c1_n 0 {wire}
xchain_buffer c1 c1_n c2 c2_n clk2 sel vdd vss dycml_buf_1
cwire_c2 c2 0 {wire}
cwire_c2_n c2_n 0 {wire}
xchain_last c2 c2_n held_low held_high c3 c3_n clk3 sel vdd vss dycml_xor2_1
cwire_c3 c3 0 {wire}
cwire_c3_n c3_n 0 {wire}

.control
option method=gear reltol=1e-5 trtol=1

* 0.4 V setting
alterparam sel=0
reset
tran 10p 101n 0 50p
wrdata chain_0v4.txt v(clk3) v(a) v(b) v(c3) v(c3_n)

* 0.8 V setting
alterparam sel=1
reset
tran 10p 101n 0 50p
wrdata chain_0v8.txt v(clk3) v(a) v(b) v(c3) v(c3_n)
.endc
.end
