Verification
============

The kit is signed off by ``signoff run signoff/dycml.toml``, which draws on
the netlists that Magic extracts from the GDS. The benches below are the
project's own. signoff runs each of them at tt and ss, and the rows of the
specification and of ``signoff/dycml.toml`` judge what they print.

Benches
-------

Every DyCML bench drives the cell under test from two first-level gates of
the same kind, clocked by the clock-delay rule of the gate guide, so that
the inputs have the low swing that a real second level sees. Each bench
writes its waveforms with ``wrdata``, and ``benches/dycml_figures.tcl``
turns them into figures.

=========================  ==============================================  ==========================================
Bench                      What it runs                                    Figures
=========================  ==============================================  ==========================================
``dycml_xor2_1``           both settings at 100 MHz and 10 MHz, 2 fF       swing, 90% evaluation time, high-side lift
``dycml_xor2_1_window``    both settings at the ends of the load and       swing
                           clock-edge window
``dycml_xor2_1_energy``    both settings at 100 MHz, the cell on its own   energy per cycle, its spread over the
                           supply, with equal and with unequal loads       data, highest clock rate
``dycml_xor2_1_array``     every block of the abutment array, full-swing   swing of each block
                           data
=========================  ==============================================  ==========================================

Each figure is printed once for every evaluation after the first, which
covers all four input pairs, and every printed value is judged.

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

Tests
-----

``make check`` runs the tests in ``tests/`` and ends with a line that counts
the passed and failed checks.

========================  ==================================================
Test                      What it shows
========================  ==================================================
``test_figures.tcl``      the figure script on synthetic waveforms: signed
                          swings, the 90% mark on either side of a knee,
                          extremes picked in either order, and failure on a
                          missing, empty or garbled file
``test_hand.tcl``         a switched 10 fF capacitor and an RC output give
                          the energy, evaluation time and clock rate that a
                          hand calculation gives
``test_energy_step.tcl``  the energy bench at tt agrees within 1% with the
                          same deck run with 1 ps steps
========================  ==================================================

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
                                                                     ``xor2_swing_0v4``
``q1_width_past_tolerance``  sets Q1's width to 1.015 um in the      lvs
                             layout, against 1.00 um
===========================  ======================================  ========================
