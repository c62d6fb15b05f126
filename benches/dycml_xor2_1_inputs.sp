* dycml_xor2_1 load of its A and B inputs, driven by a gate

* This bench runs at 50 MHz, references included. The load XOR is a third
* level, and at 100 MHz its clock would rise 5 ns after the first level's,
* when that clock falls, and leave it no time to evaluate.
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
* gate would give it, and keep it there through precharge.
vhold_high held_high 0 {vdd}
vhold_low held_low 0 {vdd-hold}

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

* case A, the driver into the A pair of a load XOR
xdrive_a a a_n b b_n xa xa_n clk1 clk2 sel vdd vss driven_xor
xload_a xa xa_n held_high held_low load_a load_a_n clk3 sel vdd vss dycml_xor2_1
cload_a load_a 0 2f
cload_a_n load_a_n 0 2f

* case B, the driver into the B pair of a load XOR
xdrive_b a a_n b b_n xb xb_n clk1 clk2 sel vdd vss driven_xor
xload_b held_high held_low xb xb_n load_b load_b_n clk3 sel vdd vss dycml_xor2_1
cload_b load_b 0 2f
cload_b_n load_b_n 0 2f

* case buffer A, the driver into the A pair of a load buffer
xdrive_buf a a_n b b_n xc xc_n clk1 clk2 sel vdd vss driven_xor
xload_buf xc xc_n load_c load_c_n clk3 sel vdd vss dycml_buf_1
cload_c load_c 0 2f
cload_c_n load_c_n 0 2f

* cases A and B with a 10 um branch of Metal2 on each rail, 0.93 fF by the
* tech LEF, as when each x_i of the demonstrator has its own key XOR
xdrive_a_wire a a_n b b_n xaw xaw_n clk1 clk2 sel vdd vss driven_xor
xload_a_wire xaw xaw_n held_high held_low load_aw load_aw_n clk3 sel vdd vss dycml_xor2_1
cwire_a xaw 0 0.93f
cwire_a_n xaw_n 0 0.93f
cload_aw load_aw 0 2f
cload_aw_n load_aw_n 0 2f
xdrive_b_wire a a_n b b_n xbw xbw_n clk1 clk2 sel vdd vss driven_xor
xload_b_wire held_high held_low xbw xbw_n load_bw load_bw_n clk3 sel vdd vss dycml_xor2_1
cwire_b xbw 0 0.93f
cwire_b_n xbw_n 0 0.93f
cload_bw load_bw 0 2f
cload_bw_n load_bw_n 0 2f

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

* references, the driver into capacitors
xdrive_1f a a_n b b_n x1 x1_n clk1 clk2 sel vdd vss driven_xor
c1 x1 0 1f
c1_n x1_n 0 1f
xdrive_2f a a_n b b_n x2 x2_n clk1 clk2 sel vdd vss driven_xor
c2 x2 0 2f
c2_n x2_n 0 2f
xdrive_3f a a_n b b_n x3 x3_n clk1 clk2 sel vdd vss driven_xor
c3 x3 0 3f
c3_n x3_n 0 3f
xdrive_4f a a_n b b_n x4 x4_n clk1 clk2 sel vdd vss driven_xor
c4 x4 0 4f
c4_n x4_n 0 4f
xdrive_6f a a_n b b_n x6 x6_n clk1 clk2 sel vdd vss driven_xor
c6 x6 0 6f
c6_n x6_n 0 6f
xdrive_8f a a_n b b_n x8 x8_n clk1 clk2 sel vdd vss driven_xor
c8 x8 0 8f
c8_n x8_n 0 8f
xdrive_10f a a_n b b_n x10 x10_n clk1 clk2 sel vdd vss driven_xor
c10 x10 0 10f
c10_n x10_n 0 10f

.control
option method=gear reltol=1e-5 trtol=1

* 0.4 V setting, every driver in one run
alterparam sel=0
reset
tran 10p 101n 0 50p
wrdata inputs_case_a.txt v(clk2) v(a) v(b) v(xa) v(xa_n)
wrdata inputs_case_b.txt v(clk2) v(a) v(b) v(xb) v(xb_n)
wrdata inputs_case_buf_a.txt v(clk2) v(a) v(b) v(xc) v(xc_n)
wrdata inputs_case_a_wire.txt v(clk2) v(a) v(b) v(xaw) v(xaw_n)
wrdata inputs_case_b_wire.txt v(clk2) v(a) v(b) v(xbw) v(xbw_n)
wrdata inputs_case_demo.txt v(clk2) v(a) v(b) v(xd) v(xd_n)
wrdata inputs_ref_1f.txt v(clk2) v(a) v(b) v(x1) v(x1_n)
wrdata inputs_ref_2f.txt v(clk2) v(a) v(b) v(x2) v(x2_n)
wrdata inputs_ref_3f.txt v(clk2) v(a) v(b) v(x3) v(x3_n)
wrdata inputs_ref_4f.txt v(clk2) v(a) v(b) v(x4) v(x4_n)
wrdata inputs_ref_6f.txt v(clk2) v(a) v(b) v(x6) v(x6_n)
wrdata inputs_ref_8f.txt v(clk2) v(a) v(b) v(x8) v(x8_n)
wrdata inputs_ref_10f.txt v(clk2) v(a) v(b) v(x10) v(x10_n)
.endc
.end
