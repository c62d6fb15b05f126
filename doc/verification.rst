Verification
============

The kit is signed off by ``signoff run signoff/dycml.toml``, which draws on
the netlists that Magic extracts from the GDS. The benches below are the
project's own. signoff runs each of them at tt and ss, and the rows of the
specification and of ``signoff/dycml.toml`` judge what they print.

Benches
-------

Every DyCML bench except ``dycml_xor2_1_full_swing`` drives the cell under
test from two first-level gates of the same kind, clocked by the
clock-delay rule of the gate guide, so that the inputs have the low swing
that a real second level sees. That bench feeds a first level from the
kit's buffers and inverters. Each bench
writes its waveforms with ``wrdata``, and ``benches/dycml_figures.tcl``
turns them into figures.

============================  ==============================================  ==========================================
Bench                         What it runs                                    Figures
============================  ==============================================  ==========================================
``dycml_xor2_1``              both settings at 100 MHz and 10 MHz, 2 fF       swing, 90% evaluation time, high-side lift
``dycml_xor2_1_window``       both settings at the ends of the load and       swing
                              clock-edge window
``dycml_xor2_1_energy``       both settings at 100 MHz, the cell on its own   energy per cycle, its spread over the
                              supply, with equal and with unequal loads       data, highest clock rate
``dycml_xor2_1_array``        every block of the abutment array, full-swing   swing of each block
                              data
``dycml_buf_1``               the buffer, as ``dycml_xor2_1`` runs the XOR    swing, 90% evaluation time, high-side lift
``dycml_buf_1_window``        the buffer, as ``dycml_xor2_1_window`` runs     swing
                              the XOR
``dycml_mixed_array``         every block of the array of XORs and buffers,   swing of each block
                              full-swing data
``dycml_cascade``             a second-level XOR between first-level XORs     swing of the cell under test and of its
                              and a third-level XOR at 50 MHz                 input pairs
``dycml_chain``               a chain of XOR, buffer and XOR at 50 MHz        swing and 90% evaluation time of the
                                                                              third level
``clkbuf_dyc_4_row``          clkbuf_dyc_4 driving a rail of 16 extracted     CLK edge and delay at the 16th block,
                              dycml_xor2_1 blocks                             skew, charge of each CLK pin
``dycml_xor2_1_inputs``       a second-level XOR driving the A pair or the    load of an XOR's A and B inputs and of
                              B pair of a third-level XOR or the A pair of a  a buffer's A input, each as the
                              buffer, and driving                             capacitance that gives the same
                              capacitors of 1 fF to 10 fF, all at 50 MHz;     lowest swing at the 0.4 V setting;
                              also one pair with 10 um of Metal2, and the     lowest swing into the nets with wire
                              demonstrator's key-XOR net
``dycml_xor2_1_demo_net``     a second-level XOR driving the demonstrator's   lowest swing into that net at both
                              key-XOR net at 50 MHz                           settings
``dycml_xor2_1_full_swing``   four first-level XORs fed by full-swing pairs   swing and 90% evaluation time after the
                              at 100 MHz, their data held 100 cycles and      change or the stop, time of the latest
                              changed once, early, late or before a 10 us     input pin from CLK
                              clock stop
============================  ==============================================  ==========================================

Each figure is printed once for every evaluation after the first that the
bench saves, and every printed value is judged. In the benches that step
through the input pairs, this covers all four.

Figures
-------

The swing is taken where the clock of the cell under test falls through
half the supply. It is the output that should be high less the one that
should be low, so it is negative after a wrong decision.

The high-side lift is the highest level that the output which should stay
high reaches during evaluation, above the supply. The clock's edge couples
into it through the precharge devices. It is recorded at 100 MHz.

The 90% evaluation time runs from the clock's rise through half the supply
to the moment the lower output has fallen by 90% of its final fall. It is
taken at 100 MHz only.

The energy of a cycle is the charge that the cell under test draws from its
own supply, times the supply. A current-controlled source fills a 1 fF
capacitor with that charge, so the simulator integrates it with its own
time step, and the charge is read 2 ns before two successive clock rises,
where the cell is quiet. The spread is the largest energy less the least,
over the largest.

The highest clock rate is one over twice the slower of the 90% evaluation
time and the time from the clock's fall until the lower output is back
within 10% of the supply.

Characterisation
----------------

The clock buffers' Liberty comes from ``char/characterise.tcl``, which runs
one ngspice deck for each point of the grid around the netlist that
``signoff extract`` writes, as many at once as the machine has cores, and
one more deck for the leakage. It stops with the name of the run when a
run fails or a figure is missing or not a positive number, and it writes
no library then. signoff's liberty and arcs checks read the committed
Liberty and simulate it again, and its rebuilt check compares it with a
fresh one.

Two figures come from a second source. The characteriser's delays of the
kit's sg13g2_buf_4 are compared with the kit's own Liberty at one grid
point, and ``make compare`` fails past 15%. The row bench's delay at the
16th block (100.7 ps rising and 103.2 ps falling at tt, in the CI run's
sign-off) lies within 5% of the Liberty's delays into the rated load,
105.0 ps and 106.4 ps. The rail of 16 blocks is about 2.6 fF lighter than
that load.

Routed block
------------

CI routes ``dycml_block`` from source in every run with ``make block``
(Routed blocks). signoff's routed check then runs the kit's KLayout
DRC and LVS on its GDS and checks that it uses the cells as drawn. After the
sign-off, ``make load-window`` judges each of its 16 DyCML nets against the
XOR's window and each pair against 0.4 fF, and ``make lvs-klayout`` runs the
kit's KLayout LVS deck on it beside the library cells.

Tests
-----

``make check`` runs the tests in ``tests/`` and ends with a line that counts
the passed and failed checks and the listed misses. A check that is known
to fail stays in as a listed miss, with its reason. It does not fail the
run, and the run fails once it passes again, so that its listing is taken
out. One check is listed today. In ``test_inputs_hand.tcl`` the charge over
a 0.4 V step into A is 0.72 times the gate-area figure, where the check
asks for 0.75 to 1.25, because the redrawn A pin has less wiring.

==========================  ==================================================
Test                        What it shows
==========================  ==================================================
``test_figures.tcl``        the figure script on synthetic waveforms: signed
                            swings, the 90% mark on either side of a knee,
                            the figures of the full-swing cases, extremes
                            picked in either order, and failure on a
                            missing, empty or garbled file
``test_hand.tcl``           a switched 10 fF capacitor and an RC output give
                            the energy, evaluation time and clock rate that a
                            hand calculation gives
``test_energy_step.tcl``    the energy bench at tt agrees within 1% with the
                            same deck run with 1 ps steps
``test_char_parse.tcl``     the characteriser's reader of ngspice output fails
                            on a missing, truncated or garbled output and on a
                            failed measure
``test_char_table.tcl``     a table with a hole, a zero or a load axis out of
                            order is refused
``test_char_energy.tcl``    a step into a pure capacitor draws C * VDD^2
                            within 2% through the characteriser's own energy
                            measurement
``test_char_liberty.tcl``   the written Liberty reads in OpenSTA without a
                            warning and in Yosys
``test_char_verilog.tcl``   the Verilog writer takes its delays from the grid
                            point and fails on a missing delay
``test_char_compare.tcl``   the comparison's worst mismatch and largest excess
                            with unequal values in both orders, its aims just
                            past each limit, and the 15% cross-check just past
                            the limit on each side and with a missing file
``test_char_run.tcl``       a whole run of the characteriser stops on a failed
                            run and writes nothing
``test_char_step.tcl``      the characteriser's figures agree with a run at a
                            tenth of its time step
``test_inputs.tcl``         the input-load script interpolates between the
                            bracketing capacitors, takes the lowest swing in
                            either order, and fails outside the bracket, on a
                            wrong decision and on a missing or garbled file
``test_inputs_hand.tcl``    the bench's A load at ss lies within 25% of 1.25
                            times its gate area times the kit's oxide
                            capacitance
``test_models.tcl``         the DyCML Verilog models in Icarus Verilog: a
                            second gate on its first gate's rail gives
                            unknown outputs and one on a rail td later its
                            function, inputs are taken 10 ps before the rise
                            and not 10 ps after, a pair that is not
                            complementary gives unknown outputs, and a
                            garbled or cut transcript is refused
``test_lvs_klayout.tcl``    the KLayout LVS script gives match on
                            clkbuf_dyc_4, mismatch on a planted width, refused
                            on a garbled schematic and error on a missing GDS,
                            a crash, a cut-off or garbled result and a run past
                            its line limit, and takes a routed block's signoff
                            verdict from the routed check
``test_study_window.tcl``   the study's window search just inside and outside
                            the band at each end and at both settings, a hole
                            on either side of 2 fF, the worst swing in either
                            order, and failure on a missing, garbled or cut
                            ngspice output
``test_study_samples.tcl``  the study's mismatch samples just inside and past
                            each end of the band, points that wait for their
                            nominal runs or samples, a failed or garbled
                            sample run, and samples at the window's ends that
                            move an end inward or leave no window
``test_study_round6.tcl``   the study's gate loads, part meters, sample
                            summaries, charge spread, SEL change and removed
                            devices, each just past its limits, in both
                            orders and with garbled input, and the meters in
                            ngspice against C times V within 2%
``test_load_window.tcl``    the load-window check on hand-written block files:
                            each end of a window, a pair just past 0.4 fF in
                            either order, the wiring check just past each end,
                            missing nets and files, garbled files, an
                            unlisted miss and a stale pending row
==========================  ==================================================

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy
of the project. Its build redraws only the XOR with
``make gds CELL=dycml_xor2_1``.

===========================  ======================================  ========================
Fault                        What the patch does                     Must fail
===========================  ======================================  ========================
``xor_rails_swapped``        swaps A and A_N on the first input in   logic
                             the schematic and the layout
``c1_contact_removed``       deletes the via that joins C1a to D     lvs, and the row
                             in the shared C1 bank procedure         ``xor2_swing_0v4``
``q1_width_past_tolerance``  sets Q1's width to 1.015 um in the      lvs
                             layout, against 1.00 um
===========================  ======================================  ========================
