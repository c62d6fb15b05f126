* dycml_mixed_array decisions of every block

* every block of the array sees the same full-swing data and its own 2 fF loads
.param per=10n tclk=50p sel=0

* supplies and select
vdd vdd 0 {vdd}
vss vss 0 0
vsel sel 0 {sel*vdd}

* clock of the array
vclk clk 0 pulse(0 {vdd} {per/2} {tclk} {tclk} {per/2-tclk} {per})

* data, changed while clk is low: (a, b) = 00 10 11 01 00
va a 0 pwl(0 0 {per+0.1n} 0 {per+0.15n} {vdd} {3*per+0.1n} {vdd} {3*per+0.15n} 0)
van a_n 0 pwl(0 {vdd} {per+0.1n} {vdd} {per+0.15n} 0 {3*per+0.1n} 0 {3*per+0.15n} {vdd})
vb b 0 pwl(0 0 {2*per+0.1n} 0 {2*per+0.15n} {vdd} {4*per+0.1n} {vdd} {4*per+0.15n} 0)
vbn b_n 0 pwl(0 {vdd} {2*per+0.1n} {vdd} {2*per+0.15n} 0 {4*per+0.1n} 0 {4*per+0.15n} {vdd})

* array under test
xarray a a_n b b_n x_0 x_n_0
+ a a_n x_1 x_n_1
+ a a_n b b_n x_2 x_n_2
+ a a_n x_3 x_n_3
+ a a_n b b_n x_4 x_n_4
+ a a_n x_5 x_n_5
+ a a_n b b_n x_6 x_n_6
+ a a_n x_7 x_n_7
+ a a_n b b_n x_8 x_n_8
+ a a_n x_9 x_n_9
+ a a_n b b_n x_10 x_n_10
+ a a_n x_11 x_n_11
+ a a_n b b_n x_12 x_n_12
+ a a_n x_13 x_n_13
+ a a_n b b_n x_14 x_n_14
+ a a_n x_15 x_n_15
+ a a_n b b_n x_16 x_n_16
+ a a_n x_17 x_n_17
+ clk sel vdd vss dycml_mixed_array
cx_0 x_0 0 2f
cx_n_0 x_n_0 0 2f
cx_1 x_1 0 2f
cx_n_1 x_n_1 0 2f
cx_2 x_2 0 2f
cx_n_2 x_n_2 0 2f
cx_3 x_3 0 2f
cx_n_3 x_n_3 0 2f
cx_4 x_4 0 2f
cx_n_4 x_n_4 0 2f
cx_5 x_5 0 2f
cx_n_5 x_n_5 0 2f
cx_6 x_6 0 2f
cx_n_6 x_n_6 0 2f
cx_7 x_7 0 2f
cx_n_7 x_n_7 0 2f
cx_8 x_8 0 2f
cx_n_8 x_n_8 0 2f
cx_9 x_9 0 2f
cx_n_9 x_n_9 0 2f
cx_10 x_10 0 2f
cx_n_10 x_n_10 0 2f
cx_11 x_11 0 2f
cx_n_11 x_n_11 0 2f
cx_12 x_12 0 2f
cx_n_12 x_n_12 0 2f
cx_13 x_13 0 2f
cx_n_13 x_n_13 0 2f
cx_14 x_14 0 2f
cx_n_14 x_n_14 0 2f
cx_15 x_15 0 2f
cx_n_15 x_n_15 0 2f
cx_16 x_16 0 2f
cx_n_16 x_n_16 0 2f
cx_17 x_17 0 2f
cx_n_17 x_n_17 0 2f

.control
option method=gear reltol=1e-5 trtol=1

* The third column is VSS for a buffer, so the figure script expects X = A.

* 0.4 V setting
alterparam sel=0
reset
tran 10p 51n 0 50p
wrdata array_0v4_block0.txt v(clk) v(a) v(b) v(x_0) v(x_n_0)
wrdata array_0v4_block1.txt v(clk) v(a) v(vss) v(x_1) v(x_n_1)
wrdata array_0v4_block2.txt v(clk) v(a) v(b) v(x_2) v(x_n_2)
wrdata array_0v4_block3.txt v(clk) v(a) v(vss) v(x_3) v(x_n_3)
wrdata array_0v4_block4.txt v(clk) v(a) v(b) v(x_4) v(x_n_4)
wrdata array_0v4_block5.txt v(clk) v(a) v(vss) v(x_5) v(x_n_5)
wrdata array_0v4_block6.txt v(clk) v(a) v(b) v(x_6) v(x_n_6)
wrdata array_0v4_block7.txt v(clk) v(a) v(vss) v(x_7) v(x_n_7)
wrdata array_0v4_block8.txt v(clk) v(a) v(b) v(x_8) v(x_n_8)
wrdata array_0v4_block9.txt v(clk) v(a) v(vss) v(x_9) v(x_n_9)
wrdata array_0v4_block10.txt v(clk) v(a) v(b) v(x_10) v(x_n_10)
wrdata array_0v4_block11.txt v(clk) v(a) v(vss) v(x_11) v(x_n_11)
wrdata array_0v4_block12.txt v(clk) v(a) v(b) v(x_12) v(x_n_12)
wrdata array_0v4_block13.txt v(clk) v(a) v(vss) v(x_13) v(x_n_13)
wrdata array_0v4_block14.txt v(clk) v(a) v(b) v(x_14) v(x_n_14)
wrdata array_0v4_block15.txt v(clk) v(a) v(vss) v(x_15) v(x_n_15)
wrdata array_0v4_block16.txt v(clk) v(a) v(b) v(x_16) v(x_n_16)
wrdata array_0v4_block17.txt v(clk) v(a) v(vss) v(x_17) v(x_n_17)

* 0.8 V setting
alterparam sel=1
reset
tran 10p 51n 0 50p
wrdata array_0v8_block0.txt v(clk) v(a) v(b) v(x_0) v(x_n_0)
wrdata array_0v8_block1.txt v(clk) v(a) v(vss) v(x_1) v(x_n_1)
wrdata array_0v8_block2.txt v(clk) v(a) v(b) v(x_2) v(x_n_2)
wrdata array_0v8_block3.txt v(clk) v(a) v(vss) v(x_3) v(x_n_3)
wrdata array_0v8_block4.txt v(clk) v(a) v(b) v(x_4) v(x_n_4)
wrdata array_0v8_block5.txt v(clk) v(a) v(vss) v(x_5) v(x_n_5)
wrdata array_0v8_block6.txt v(clk) v(a) v(b) v(x_6) v(x_n_6)
wrdata array_0v8_block7.txt v(clk) v(a) v(vss) v(x_7) v(x_n_7)
wrdata array_0v8_block8.txt v(clk) v(a) v(b) v(x_8) v(x_n_8)
wrdata array_0v8_block9.txt v(clk) v(a) v(vss) v(x_9) v(x_n_9)
wrdata array_0v8_block10.txt v(clk) v(a) v(b) v(x_10) v(x_n_10)
wrdata array_0v8_block11.txt v(clk) v(a) v(vss) v(x_11) v(x_n_11)
wrdata array_0v8_block12.txt v(clk) v(a) v(b) v(x_12) v(x_n_12)
wrdata array_0v8_block13.txt v(clk) v(a) v(vss) v(x_13) v(x_n_13)
wrdata array_0v8_block14.txt v(clk) v(a) v(b) v(x_14) v(x_n_14)
wrdata array_0v8_block15.txt v(clk) v(a) v(vss) v(x_15) v(x_n_15)
wrdata array_0v8_block16.txt v(clk) v(a) v(b) v(x_16) v(x_n_16)
wrdata array_0v8_block17.txt v(clk) v(a) v(vss) v(x_17) v(x_n_17)
.endc
.end
