* charge meter against a hand calculation

* a 10 fF capacitor filled from the metered supply while clk2 is low and
* emptied to ground while it is high draws C * vdd^2 = 14.4 fJ a cycle, and
* an output that falls 0.4 V through 100 ps of RC and rises back through
* 300 ps reaches 90% in 230 ps and 690 ps
.param vdd=1.2 per=10n
vdd_test vdd_test 0 {vdd}
fmeter charge 0 vdd_test 1
cmeter charge 0 1f
rmeter charge 0 1e12
vclk2 clk2 0 pulse(0 {vdd} {per/2+2.5n} 50p 50p {per/2-2.5n+0.1n-50p} {per})
va a 0 0
vb b 0 0
sfill vdd_test top 0 clk2 shut_low
sempty top 0 clk2 0 shut_high
cstore top 0 10f
.model shut_low sw vt=-0.6 vh=0.01 ron=1k roff=1e12
.model shut_high sw vt=0.6 vh=0.01 ron=1k roff=1e12
bx step 0 v = 'vdd - 0.4 * (v(clk2) > vdd / 2)'
bx_current step x i = '(v(step) - v(x)) / (v(clk2) > vdd / 2 ? 1k : 3k)'
cx x 0 100f
vx_n x_n 0 {vdd}
.control
option method=gear reltol=1e-5 trtol=1
tran 10p 60n 0 50p
wrdata energy_0v4.txt v(clk2) v(a) v(b) v(x) v(x_n) v(charge)
wrdata swing_0v4_100mhz.txt v(clk2) v(a) v(b) v(x) v(x_n)
.endc
.end
