DyCML gates
===========

A DyCML gate evaluates a differential function while CLK is high and
precharges both outputs to VDD while CLK is low. Its outputs swing only part
of the supply, and the charge that it draws in a cycle hardly depends on its
data. This holds when the gate's inputs come from DyCML gates. A gate fed by
full-swing data, as the first level of a key-XOR stage is, draws a charge
that depends on its previous data. The circuit follows A Dynamic Current
Mode Logic to Counteract Power Analysis Attacks, section 3.1, with the
swing set by switched capacitors rather than by a bias.

Circuit
-------

Two PMOS devices precharge X and X_N, and a cross-coupled PMOS pair holds
the high output during evaluation. An NMOS differential network, two stacked
levels for the XOR, sits on a tail node that Q1 joins to the node D when the
gate evaluates. D carries the capacitor C1a. A switch whose gate is SEL joins
D to the node E, which carries C1b. While CLK is low, two reset devices hold
D and E at VSS.

The gate buffers CLK through two inverters of its own. The first drives the
resets, and the second drives Q1 and the precharge devices. The resets
therefore let go of D before Q1 turns on, and Q1 switches on an edge that the
cell makes itself, so the swing does not depend on the slope of the clock
rail.

C1a and C1b are NMOS devices with their channel on D or E and their gate on
VDD. They stay inverted over the whole range of D, so their capacitance is
nearly constant. A device with its gate on D would turn on only above its
threshold, which made the swing follow the corner much more strongly.

Layout
------

Every DyCML gate of the kit is a block of two rows and 20 sites, 9.60 um
by 7.56 um. The latch, Q1, the output wiring and pins, the C1 bank with
its resets and select switch, the clock inverters and the VDD strap are
drawn by the procedures in ``layout/dycml.tcl`` at the same place in every
gate, and a gate's own script draws its network and inputs around them.
The XOR's GDS and LEF came out identical when its script moved to these
procedures.

dycml_xor2_1 is 9.60 um wide. The six network devices share one strip of
diffusion, so that X, X_N and the inner nodes N1 and N2 each have one
shared drain, and the routing of each pair (X and X_N, N1 and N2, A and
A_N, B and B_N) is matched in its coupling to the clock nets, which move by
the full supply at each edge. The XOR keeps its output when both inputs are
inverted, so no drawing can mirror all four pairs at once. The couplings
that still differ leave the input pair A = B = 1 with the smallest swing at
the 0.4 V setting. The bench ``dycml_xor2_1`` prints the swing of every
input pair, so you can see the difference in each sign-off run.

Each input pin runs down on its track to a foot just above the CLK rail,
and no Metal3 or Metal4 of the cell lies over that foot, so a router can
land a via there and leave on Metal3 or Metal4. B and B_N cross on Metal3
and Metal4 above the feet, and A_N reaches its track by a Metal2 turn under
the tail node and A's foot. ``make block`` routes a row of eight gates with
no violation this way. The feet leave the pins of a pair with different
wiring. In the netlist that ``signoff extract`` writes, A has 0.91 fF and
A_N 1.51 fF, and B 2.69 fF and B_N 2.48 fF, against 1.29 fF, 1.68 fF,
2.62 fF and 2.61 fF before the redraw. The two rails of a driver that feeds
an A pair therefore see loads 0.60 fF apart before any routing, which is
listed in ``signoff/pending``.

Ports
-----

=======  =========  ====================================================
Pin      Direction  Function
=======  =========  ====================================================
A, A_N   input      first input pair, complementary while CLK is high.
                    Full-swing data change as Full-swing data allows.
B, B_N   input      second input pair, complementary while CLK is high.
                    Full-swing data change as Full-swing data allows.
X, X_N   output     X = A xor B and X_N its complement while CLK is high,
                    both high while CLK is low
CLK      input      clock, full swing, on the Metal3 clock rail
SEL      input      swing setting, static while CLK is high, on the
                    Metal3 select rail
VDD      supply     the two outer Metal1 rails
VSS      ground     the middle Metal1 rail
=======  =========  ====================================================

Swing settings
--------------

With SEL low only C1a takes the charge, and the transfer ends as Q1
approaches cut-off. This is the 0.4 V setting. With SEL high C1a and C1b
together take the charge until the falling output and D meet, which gives
the 0.8 V setting. E is reset in every precharge. SEL may change while CLK
is low, and takes effect in the next evaluation. A change while CLK is high
alters the swing of that evaluation.

The swing is the expected-high output less the expected-low output at the
end of evaluation. It is signed, so a wrong decision gives a negative swing,
and a drooping high side reduces it.

Ratings
-------

The cell is rated for an output load of 1.75 fF to 2.25 fF on each of X and
X_N, and for CLK edges at the cell of 20 ps to 200 ps. At the 0.8 V setting
the swing stays in its band over that whole window. At the 0.4 V setting the
swing falls nearly as one over the output load. The window bench runs each
end of the window with CLK edges of 20 ps and 200 ps. The swing leaves the
band at ss at the heavy end and at tt at the light end, and those points are
listed in ``signoff/pending``. A larger load needs a cell rated for it.

A gate input loads its driver harder while both gates evaluate than its
charge over a step shows, because its device's drain falls at the same
time. The load of each kind of input is therefore the capacitance that gives
the same swing as the input itself, driven by a gate at the 0.4 V setting
(bench ``dycml_xor2_1_inputs``, at ss).

=================  ===========  ===========================================
Input              Load (fF)    Recorded row
=================  ===========  ===========================================
XOR A or A_N       2.13         ``xor2_input_load_a``
XOR B or B_N       4.67         ``xor2_input_load_b``
buffer A or A_N    2.21         ``buf1_input_load_a``
=================  ===========  ===========================================

Stated in inputs and wire, the window of dycml_xor2_1 is no input at all
and 18.8 um to 24.2 um of Metal2, at 0.093 fF per um from the tech LEF.
One A input fits in it only with less than 1.3 um of wire, and one B input
does not fit, so the cell cannot yet drive an input of its own kind over a
routed net.

The same bench records the lowest swing into nets with wire at 50 MHz.

================================================  ======  ======  ==============================
Net on each rail                                  tt (V)  ss (V)  Recorded row
================================================  ======  ======  ==============================
one A pair and 10 um of Metal2                    0.41    0.36    ``xor2_a_wire_swing_0v4``
one B pair and 10 um of Metal2                    0.29    0.26    ``xor2_b_wire_swing_0v4``
one A pair, one B pair and two 10 um branches     0.20    0.18    ``xor2_demo_net_swing_0v4``
================================================  ======  ======  ==============================

These figures come from ``signoff sim signoff/dycml.toml dycml_xor2_1_inputs``
at each corner. The last net is the heaviest key-XOR net of the
demonstrator (finding R16).

The bench ``dycml_xor2_1_demo_net`` drives that net alone at both
settings. At the 0.4 V setting it repeats the figure above, and the tests
hold the two benches within 2 mV of each other at ss. At the 0.8 V setting
the lowest swing is 0.74 V at tt and 0.67 V at ss, just below the band's
0.68 V, by ``signoff sim signoff/dycml.toml dycml_xor2_1_demo_net`` at each
corner (row ``xor2_demo_net_swing_0v8``).

The buffer
----------

dycml_buf_1 gives X = A. Its network is one pair on the tail, drawn where
the XOR's lower level sits, so A and A_N take the XOR's wiring of A and
A_N with the names exchanged. A_N drops straight to track 12, and A turns
under the tail to track 11.

=======  =========  ====================================================
Pin      Direction  Function
=======  =========  ====================================================
A, A_N   input      input pair, complementary while CLK is high.
                    Full-swing data change as Full-swing data allows.
X, X_N   output     X = A and X_N its complement while CLK is high,
                    both high while CLK is low
CLK      input      clock, full swing, on the Metal3 clock rail
SEL      input      swing setting, static while CLK is high, on the
                    Metal3 select rail
VDD      supply     the two outer Metal1 rails
VSS      ground     the middle Metal1 rail
=======  =========  ====================================================

A single pair loses less of D's charge to inner nodes than the XOR's two
levels, so with the XOR's sizes its swing at the 0.4 V setting lay above
the band at tt (0.497 V), and C1a at its smallest drawn width of 0.15 um
still gave 0.474 V. The buffer therefore carries a tail capacitor, an NMOS
of 0.50 um by 0.40 um with its channel on TAIL and its gate on VDD, right
of the network. TAIL is precharged through the network, and the charge
that this capacitor gives D when Q1 turns on no longer comes from the
falling output.

The buffer is rated like the XOR, for 1.75 fF to 2.25 fF on each of X and
X_N and CLK edges of 20 ps to 200 ps, and the bench ``dycml_buf_1_window``
holds both settings in band over that window. Stated in inputs and wire,
its window is the XOR's, no input at all and 18.8 um to 24.2 um of Metal2,
and one buffer input fits in it only with less than 0.4 um of wire.

====================================  ===============  ===============
Figure                                tt               ss
====================================  ===============  ===============
swing, 0.4 V setting, 100 MHz         0.433 to 0.443   0.384 to 0.404
swing, 0.4 V setting, 10 MHz          0.425 to 0.431   0.391 to 0.395
swing, 0.8 V setting, 100 MHz         0.836 to 0.838   0.755 to 0.758
90% evaluation time, 0.4 V setting    up to 1.67 ns    up to 1.90 ns
window swing, 0.4 V setting           0.413 to 0.451   0.365 to 0.416
window swing, 0.8 V setting           0.830 to 0.864   0.751 to 0.777
====================================  ===============  ===============

These figures come from ``signoff sim signoff/dycml.toml dycml_buf_1`` and
``signoff sim signoff/dycml.toml dycml_buf_1_window`` at each corner, with
a first-level dycml_buf_1 driving the cell under test. The array
``dycml_mixed_array`` places the buffer beside the XOR in every pair and
flip, and every block of it decides at both settings.

Verilog model
-------------

Each gate's Verilog model takes its input pairs as CLK rises and holds
its outputs until CLK falls, and both outputs are high while CLK is low. A
pair that is not complementary at the rise gives unknown outputs for that
evaluation, so a netlist whose second level shares its first level's clock
rail shows unknowns in logic simulation. The models carry no delays.

Cascading
---------

Each level of gates has its own clock rail. A level's clock rises td after
the previous level's, where td is the previous level's 90% evaluation time at
ss plus 0.3 ns, and falls at most 0.15 ns after the previous level's. The
specification limits the 90% evaluation time at ss to 2.2 ns, so td is at
most 2.5 ns. The benches clock the cell under test 2.5 ns after its first
level and let its clock fall 0.1 ns late.

The first level takes its inputs from full-swing logic, such as a register
or the kit's buffers, and its data may change only just after CLK falls.
The latest of its input pins must cross half the supply within 0.5 ns
after CLK falls through half the supply at the cell. A register clocked on
that edge meets this when its clock-to-output delay and the driver of the
pair fit in that time. When the clock stops low, the data change at the
start of the stop, in the same 0.5 ns, and then stay until the clock runs
again. Full-swing data below shows what a later change does.

At 100 MHz the phase of 5 ns holds two levels under this rule, so a gate
with DyCML-driven inputs can drive another DyCML gate only at a lower rate.
The bench ``dycml_cascade`` therefore runs at 50 MHz. Two first-level XORs,
each buffering a data bit from full-swing data, drive the A and B pairs of
a second-level XOR, which drives the A pair of a third-level XOR. Every net
carries the inputs that it drives and 1.2 fF of wire, about the wiring of
the routed A nets of ``dycml_block``, and no capacitor stands in for a gate.
The bench prints the swing of the cell under test and of both of its input
pairs. The bench ``dycml_chain`` runs a chain of XOR, buffer and XOR in the
same way and records the swing and timing of its third level.

===========================================  ===============  ===============
Figure, 50 MHz                               tt               ss
===========================================  ===============  ===============
cell under test, 0.4 V setting               0.392 to 0.443   0.338 to 0.399
cell under test, 0.8 V setting               0.822 to 0.839   0.740 to 0.756
its A pair, 0.4 V setting                    0.412 to 0.436   0.382 to 0.407
its B pair, 0.4 V setting                    0.309 to 0.343   0.280 to 0.316
chain's third level, 0.4 V setting           0.475 to 0.478   0.439 to 0.443
chain's third level, 90% evaluation, 0.4 V   up to 1.11 ns    up to 1.82 ns
===========================================  ===============  ===============

These figures come from ``signoff sim signoff/dycml.toml dycml_cascade``
and ``signoff sim signoff/dycml.toml dycml_chain`` at each corner. The cell under test misses the band at ss for one input pair,
because the gate that drives its B pair is loaded past its window, and the
miss is listed in ``signoff/pending``. The chain's third level drives only
wire, so its swing lies above the band at tt, and it is recorded without a
limit.

Full-swing data
~~~~~~~~~~~~~~~

When an input pair changes, its rising rail couples charge into the
network's inner nodes through the gates of the network devices. A change
just after CLK falls meets inner nodes that are still low from the
evaluation, and the precharge absorbs the charge. A later change leaves
the charge on nodes that are already precharged, and the next evaluation
takes it in place of the output's charge, so the swing shrinks and the
fall slows. A node that has been out of the evaluating path for many
cycles, or through a stopped clock, starts higher.

The bench ``dycml_xor2_1_full_swing`` drives four XORs at 100 MHz into
2 fF, each input pair from an sg13g2_buf_1 and an sg13g2_inv_1. Each XOR
holds its data for 100 cycles and then changes it once, in one of the four
histories in which A falls, and the bench reads the evaluation after the
change and the one after that. In its runs at the latest time, the latest
pin crosses half the supply 0.55 ns after CLK falls at tt and 0.59 ns at
ss, a little later than the rule allows, so these runs bound it. A further
run stops the clock low for 10 us after three cycles, with the data
changed at the start of the stop, and reads the two evaluations that
follow.

==================================================  ================  ================  ===================================
Case                                                tt                ss                Recorded row
==================================================  ================  ================  ===================================
swing, data changed 2.5 ns before CLK rises, 0.4 V  0.328 to 0.453 V  0.280 to 0.424 V  ``xor2_full_swing_early_0v4``
swing, data changed at the latest time, 0.4 V       0.381 to 0.453 V  0.351 to 0.424 V  ``xor2_full_swing_late_0v4``
swing, data changed at the latest time, 0.8 V       0.819 to 0.842 V  0.746 to 0.763 V  ``xor2_full_swing_late_0v8``
swing after a 10 us stop, 0.4 V                     0.402 to 0.454 V  0.385 to 0.427 V  ``xor2_full_swing_stop_0v4``
swing after a 10 us stop, 0.8 V                     0.823 to 0.842 V  0.749 to 0.763 V  ``xor2_full_swing_stop_0v8``
90% evaluation time after a change, 0.4 V           up to 2.78 ns     up to 3.26 ns     ``xor2_full_swing_late_eval90_0v4``
90% evaluation time after a stop, 0.4 V             up to 2.70 ns     up to 2.98 ns     ``xor2_full_swing_stop_eval90_0v4``
==================================================  ================  ================  ===================================

These figures come from ``signoff sim signoff/dycml.toml
dycml_xor2_1_full_swing`` at each corner. The swings at the latest time and
after the stop are held to the band of their setting. The first row lies
outside the timing, and it and the 90% evaluation times are recorded
without a limit.

In the evaluation after a change or a stop, the lower output of a first
level falls more slowly, and its 90% evaluation time at the 0.4 V setting
passes the 2.2 ns on which the clock-delay rule above is built. A level
that it drives then gets its inputs later than the rule assumes, which is
listed in ``signoff/pending``. The bench runs the XOR only. The same
timing applies to dycml_buf_1, whose pair is not benched this way.
