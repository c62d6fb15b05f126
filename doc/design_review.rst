Design review
=============

The plan of the kit went through one round of review before the first cell
was drawn, a second set of cases was raised against the plan later, the
rule on loads and fanout of its third version had a review of its own, and
each change chosen to widen the load window was reviewed once.
This page lists every finding with the test or run that covers it. Where
that test does not exist yet, the row says so and names the step of the
plan that builds it. Rows marked *open* have a matching row in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bias-controlled follower left the swing creeping with the clock
       rate and outside both bands at most corners.
     - high
     - The swing is set by capacitance. SEL switches C1b onto the node D
       beside C1a.
     - Rows ``xor2_swing_0v4``, ``xor2_swing_0v8``,
       ``xor2_swing_0v4_10mhz`` and ``xor2_swing_0v8_10mhz`` of the bench
       ``dycml_xor2_1`` in ``signoff run``, on the extracted netlist at tt
       and ss. The sizing was first run on the schematic with
       ``signoff sim signoff/dycml.toml dycml_xor2_1 --schematic``.
   * - R2
     - With the bias cell no longer setting a DyCML swing, the fault
       ``bias_mirror_halved`` had nothing to catch.
     - high
     - cml_bias_1 biases a tail loaded by cml_term_1, whose swing is the
       bias cell's own row.
     - Not built yet. Step 5 of the plan adds cml_bias_1, cml_term_1, the
       row ``bias_swing`` and the fault. *Open.*
   * - R3
     - A slow first level left the second level too little of the
       evaluation phase.
     - high
     - The 90% evaluation time at ss is limited, and every swing row is
       driven by DyCML gates under the clock-delay rule.
     - Rows ``xor2_eval90_0v4`` and ``xor2_eval90_0v8``. The bench clocks
       the cell under test 2.5 ns after its first level, which is the
       delay that the rule gives for the largest allowed evaluation time.
   * - R4
     - Overlap of the falling clock edges collapsed the 0.8 V setting.
     - medium
     - The later level's clock falls at most 0.15 ns after the earlier
       one's.
     - The XOR bench lets the second level's clock fall 0.1 ns late, and
       the bench ``dycml_cascade`` clocks three levels this way at 50 MHz
       (rows ``cascade_swing_0v4`` and ``cascade_swing_0v8``).
   * - R5
     - Mismatch was left out of the swing budget.
     - medium
     - The XOR's swing rows hold over 30 mismatch samples, and so does the
       cascade row.
     - Rows ``xor2_swing_0v4_mismatch`` and ``xor2_swing_0v8_mismatch``,
       and ``cascade_swing_0v4_mismatch`` of the bench ``dycml_cascade``,
       whose 30 samples at tt gave 0.359 V to 0.447 V in the sign-off
       run of ``make signoff``.
   * - R6
     - The power term missed the simulated power by three to four times.
     - high
     - The load takes the device capacitance from the extracted sizes, and
       the simulated side is the restore power less an idle copy's.
     - Not built yet. Step 6 of the plan. *Open.*
   * - R7
     - A locked list of open items had no room for the misses.
     - medium
     - The locked list opens the ``dycml:`` and ``release:`` keys.
     - ``signoff/pending`` lists each unmet row under ``dycml:``, and
       ``signoff lock`` passes in every run.
   * - R8
     - Layout faults never reached the GDS that signoff judges.
     - high
     - Each fault has a build step that redraws only the patched cell.
     - The faults ``xor_rails_swapped``, ``c1_contact_removed`` and
       ``q1_width_past_tolerance`` are built with
       ``make gds CELL=dycml_xor2_1`` and tried with
       ``signoff run signoff/dycml.toml --only faults``. The last one sets
       Q1 to 1.015 um in the layout's size table, and the kit's generator
       draws it 1.02 um wide, because it rounds such a width up.
   * - R9
     - Two faults relied on one row that might be pending.
     - medium
     - The bias fault aims at the bias cell's own row, and
       ``c1_contact_removed`` also fails lvs.
     - Two ``[[fault]]`` entries for ``c1_contact_removed``, one that must
       fail lvs and one that must fail ``xor2_swing_0v4``.
   * - R10
     - The flow's power grid left every DyCML block unpowered.
     - high
     - The project's power-grid script adds a macro grid for the blocks.
     - ``flow/pdn_dycml.tcl`` builds the platform's grid and
       ``flow/join_dycml_rails.tcl`` joins the blocks' Metal1 rails to its
       followpins. ``flow/report_block.tcl`` runs ``check_power_grid`` on
       VDD and VSS of the routed ``dycml_block`` in every CI run, and
       ``tests/test_flow_join_dycml_rails.tcl`` shows that the check fails
       without the joins.
   * - R11
     - No routed block existed until late in the plan.
     - medium
     - A small routed block comes with the first row cell.
     - The block ``dycml_block`` in ``flow/dycml_block/``, in which
       clkbuf_dyc_4 clocks a row of eight dycml_xor2_1 blocks, is placed
       with the project's placement and power grid and routed by ``make
       block`` in every CI run. Signoff's routed check passes its DRC and
       LVS and finds both cells used as drawn, and the kit's KLayout LVS
       matches it (``lvs/report.rst``). The XOR's input pins were redrawn
       with feet that a router can reach.
   * - R12
     - The 256-pair demonstrator runs do not fit in CI.
     - high
     - ``make demo`` makes the full runs into a committed report, and CI
       checks the first 16 pairs against it.
     - Not built yet. Step 8 of the plan. *Open.*
   * - R13
     - The bias cell's static current diluted the demonstrator's figures.
     - medium
     - The demonstrator has no bias cell, and the clock cells have their
       own supply.
     - Not built yet. Step 8 of the plan. *Open.*

Cases of the second review
--------------------------

The second review raised five cases by reading the plan. Each was run on
the XOR at schematic level before the layout was drawn, and the ones that
held for the plan are listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 36

   * - Id
     - Case
     - What was done
     - Covered by
   * - S1
     - At the 0.4 V setting the charge that D takes is nearly fixed, so the
       swing goes as one over the output load, and a gate holds its band
       only in a narrow window around 2 fF.
     - The case holds. The rating of dycml_xor2_1 is stated as a window of
       1.75 fF to 2.25 fF, and the swing is benched at both ends, each
       with CLK edges of 20 ps and 200 ps. After extraction the 0.4 V
       setting misses the band at the heavy end of that window at ss and
       at its light end at tt. A gate that drives two inputs and
       wiring, as in the demonstrator, needs a cell rated for that load,
       which the kit does not have yet.
     - Rows ``xor2_window_swing_0v4`` and ``xor2_window_swing_0v8`` of the
       bench ``dycml_xor2_1_window``. The miss of the first, the routed
       check of each X and X_N net against its window and the larger rating
       are *open*.
   * - S2
     - Unequal wiring on X and X_N makes the supply charge depend on data.
     - The case holds at the 0.8 V setting, where the charge that moves
       depends on the output load. At the 0.4 V setting it hardly does.
       The cell's own outputs are drawn alike, and its energy is measured
       for each input pair.
     - Rows ``xor2_energy_spread_0v4`` and ``xor2_energy_spread_0v8`` of
       the bench ``dycml_xor2_1_energy``. The match of routed pairs and a
       limit on the demonstrator's NED wait for steps 3 and 8. *Open.*
   * - S3
     - Averaging each data pair over 8 equal cycles dilutes a
       history-dependent first cycle.
     - The demonstrator's figures are to be computed from the first cycle
       after each data change, for both circuits, with the 8-cycle average
       only as an extra figure.
     - Not built yet. Step 8 of the plan. *Open.*
   * - S4
     - The swing depended on the CLK edge at the cell.
     - The case held for the plan's circuit, where Q1 and the resets took
       the rail's clock directly. The gate now buffers its clock through
       two inverters of its own, so Q1 and the precharge devices switch on
       an internal edge whatever the rail's slope. The rail's edge is rated
       from 20 ps to 200 ps.
     - Rows ``xor2_window_swing_0v4`` and ``xor2_window_swing_0v8`` run
       both ends of that range. Rows ``clkbuf4_row_edge_rise`` and
       ``clkbuf4_row_edge_fall`` of the bench ``clkbuf_dyc_4_row`` hold
       the edge of clkbuf_dyc_4 at the 16th block of a modelled rail within
       it. The routed rail and the other clock buffers wait for steps 3
       and 7. *Open.*
   * - S5
     - The swing figure had no sign, so a wrong decision or a drooping high
       side could pass.
     - The swing is the expected-high output less the expected-low one at
       the end of evaluation. The bench prints it for every input pair and
       every pair is judged.
     - ``benches/dycml_figures.tcl`` and its tests in
       ``tests/test_figures.tcl``.

Findings on loads and fanout
----------------------------

The third version of the plan added the rule on loads and fanout after the
first gate was extracted, and one more review worked the first gate's
measured figures through it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A window in fF undercounts a gate input, whose drain falls while
       both gates evaluate, so a routed net could pass in fF with its swing
       out of band.
     - high
     - A window is stated as the inputs driven, counted by kind, plus
       Metal2 wire. The load of each kind comes from a gate-driven bench
       at ss, and the routed check counts pins by kind.
     - The bench ``dycml_xor2_1_inputs`` measures the load of an A and a
       B input driven by a gate. ``flow/load_window.tcl`` counts the
       inputs of every X and X_N net of a routed block and judges each
       against its driver's window, and its tests run in CI. ``make
       load-window`` runs it on every DyCML net of ``dycml_block`` in CI,
       where all 16 nets miss and are listed with their values. Step 4 of
       the plan widens the window. *Open.*
   * - R15
     - A charge-limited transfer cannot reach a window of one input, as
       the band leaves about 3% of swing for the load.
     - high
     - The load-window study compares candidates that include a clamp
       and ones that shrink the spread of the swing, and the routed block
       comes first with its misses listed.
     - ``study/load_window.tcl`` compares variants of the extracted XOR
       in four rounds of the Load-window study, and none reaches one B
       input plus 10 um of Metal2. The first round's chosen clamp reaches
       one A input, and its review (V1 to V6 below) keeps it from being
       drawn as it is. The fourth round's sensed cut-offs hold the swing
       far flatter from 1.75 fF to 5.6 fF. In the fifth round the held
       cut-off hold_7 reaches 1.75 fF to 6.5 fF at both settings, tt and
       ss, 10 and 100 MHz and 20 ps to 200 ps edges, nominally, but 3 of
       40 mismatch samples at 2 fF leave the band, and it is not drawn yet
       (W1 to W6 below). The sixth round's chosen stop, hold_26, holds 2 fF
       to one B input plus 10 um of Metal2 with gate inputs nominally, at
       both settings, tt and ss, 10 and 100 MHz and 20 ps to 200 ps edges,
       but no window under 30 samples at tt and ss.
       The routed block and its check are built (see R11 and R14).
       *Open.*
   * - R16
     - Each x_i of the demonstrator drives one A and one B input, outside
       every window.
     - high
     - Each x_i is computed by two key-XOR gates unless the XOR's window
       is shown to cover both, and the cascade bench carries that net.
     - The bench ``dycml_xor2_1_inputs`` records a gate's lowest swing at
       the 0.4 V setting and 50 MHz into that net (row
       ``xor2_demo_net_swing_0v4``) and into one A or one B pair with a
       10 um branch (rows ``xor2_a_wire_swing_0v4`` and
       ``xor2_b_wire_swing_0v4``). In the run of ``signoff sim
       signoff/dycml.toml dycml_xor2_1_inputs`` at ss they are 0.18 V,
       0.36 V and 0.26 V, so only the gate that drives an A pair stays in
       band. The bench ``dycml_xor2_1_demo_net`` drives the same net at
       both settings (row ``xor2_demo_net_swing_0v8``), 0.74 V at tt and
       0.67 V at ss at the 0.8 V setting, so at ss that setting misses too.
       The cascade bench ``dycml_cascade`` loads each gate with a
       gate's inputs but does not carry this net, and the demonstrator of
       step 8 is not built. *Open.*
   * - R17
     - The gates' own clock inverters dilute NED several times.
     - medium
     - MPC, PCSD, NED and NSD are also computed from each cycle's energy
       less the gates' idle energy, and NED's limit is set on that set.
     - Not built yet. The idle copy comes with the power term in step 6,
       and the figures with the demonstrator in step 8. *Open.*
   * - R18
     - The 16-pair check in CI never reaches the 0.8 V half of a full run.
     - medium
     - CI compares 16 pairs at each setting, and the 0.8 V half starts from
       a state that CI can reproduce.
     - Not built yet. Step 8 of the plan. *Open.*

Review of the load-window change
--------------------------------

The change chosen by the Load-window study, clamp_3, was reviewed once
against the requirements and the revised plan. The review reran the
study's runner for clamp_3, which reproduced every figure of the plan, and
worked the cases below in ngspice on the study's decks. Its decks and
logs were scratch runs and are not kept in the project, so the figures
here are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Mismatch takes the gate out of band at 2 fF. The follower's
       threshold spread is 15.3 mV per sigma by the kit's mismatch model,
       and the clamp level at ss and 10 MHz moves 0.75 mV per mV of it, so
       its margin of 3 mV is about a quarter of a sigma. With the kit's
       mismatch libraries, 15 of 30 samples fell below 0.34 V at ss and
       10 MHz (worst 0.313 V), 21 of 30 at ss, 100 MHz and 2.5 fF, and 8 of
       14 rose above 0.46 V at tt and 100 MHz.
     - high
     - Set the clamp level near the middle of the band at ss, size the
       follower so that one sigma is a few mV, and run the study again
       with 30 samples.
     - Not built. The study has no mismatch runs yet (step 4 of the plan).
       *Open.*
   * - V2
     - With 200 ps CLK edges the swing at ss, 100 MHz and 2.5 fF is
       0.338 V, below the band, so the heavy end falls short of one A
       input before mismatch.
     - high
     - Make the 20 ps and 200 ps edges part of the study's window search.
     - Not built (step 4). *Open.*
   * - V3
     - The demonstrator's key-XOR net (one A input, one B input and
       1.86 fF of wire) gives 0.169 V to 0.317 V at the 0.4 V setting and
       0.641 V to 0.655 V at the 0.8 V setting at ss, below both bands,
       and the plan did not say that the 0.8 V setting fails too.
     - high
     - Compute each x_i with two XORs or drive it from a stronger cell,
       and rate the 0.8 V window on its own.
     - The input-load bench records the net at the 0.4 V setting (R16),
       and the bench ``dycml_xor2_1_demo_net`` records it at the 0.8 V
       setting (row ``xor2_demo_net_swing_0v8``), 0.67 V at ss, below the
       band. The demonstrator of step 8 takes the fix. *Open.*
   * - V4
     - The window's heavy end of 2.50 fF lies 0.03 fF above one A input
       plus 1 um of wire, and its light end of 2.00 fF is one grid step
       from a miss, so both ends have no margin for the redrawn cell's
       wiring on X and X_N.
     - medium
     - State the window as nominal, with 50 ps edges and no mismatch, or
       restate it once V1 is fixed.
     - The Load-window study states the window as nominal. *Open.*
   * - V5
     - At the 0.8 V setting the switched-off clamp leaks at most 7 nA,
       but the node between each switch and follower hands 0.26 fC to
       0.27 fC to the falling output in every evaluation, and how much
       depends on the previous cycle.
     - low
     - Match the two nodes in layout and keep them in the extracted runs
       of the 0.8 V setting and of the energy.
     - Not built (the redraw of step 4). *Open.*
   * - V6
     - At tt and 2 fF the swing is 0.449 V at 100 MHz and 0.374 V at
       10 MHz, the dependence on the evaluation time that the plan
       rejected for the biased follower.
     - medium
     - Run the highest clock rate as well, and state that the swing of
       the clamp depends on the rate.
     - Not built (step 4). *Open.*

Switching SEL while the gate is clocked took effect in the next
evaluation, and the clamp added no dependence of the supply charge on the
data. The review's verdict is that clamp_3 is not drawn as it is: the
follower is re-centred and re-sized first, and the study is run again with
mismatch and the edge sweep.

Review of the held cut-off
--------------------------

The change that the Load-window study takes forward, hold_7, was reviewed
once against the requirements and the revised plan. The review ran about
200 ngspice decks of the study's form in its own scratch folder, with hold_7
as the first level and 50 ps edges unless stated, and read the edge cases
from the study's runs. Its decks were scratch runs and are not kept in the
project, so the figures here are the review's own. W5 and W7 are partly
reasoned.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Mismatch takes the 0.4 V swing out at both ends of the band. With
       30 samples, 12 rise above 0.46 V at tt, 100 MHz and 1.75 fF (up to
       0.471 V), and 10 fall below 0.34 V at ss, 10 MHz and 5.6 fF (down to
       0.327 V). Each side's level is set by its own sense PMOS and diode,
       whose areas of 0.09 um2 to 0.13 um2 give 6 mV to 7 mV per sigma, and
       the swings with X low and with X_N low differ by up to 30 mV.
     - high
     - Make the sense and diode devices about four times larger in area,
       shrink the nominal spread until about 30 mV fits at each end, and
       run the study again with 30 samples.
     - The study's own run (Load-window study, section Mismatch) finds 3
       of 40 samples out at 2 fF. The sixth round searches the window with
       30 samples at tt and ss on both ends (``-sample_at ends``). Its
       chosen stop, hold_26, keeps hold_7's sense and diode sizes, because
       four times their area slowed the fall at ss (keep_1 to keep_3,
       hold_21, hold_22), and fails 3 of 120 sample cases at 2 fF and 21 at
       one B input plus 10 um of Metal2. Not fixed. *Open.*
   * - W2
     - Raising SEL does not take effect in the next evaluation. At SEL
       high the lifted node is no longer precharged, and the diodes' source
       switch stays on and joins it to both outputs, so the first 0.8 V
       evaluation gives 0.586 V to 0.684 V and the swing settles after four
       or five. The study's 0.8 V figures at ss include this settling from
       the start of each deck.
     - high
     - Open the diodes' path at SEL high, keep the lifted node defined at
       both settings, and run a bench that switches SEL while the row is
       clocked.
     - The study's SEL change (``-sel_switch``) judges every evaluation
       against its setting. hold_26 drives the lift from NOR(clk_n, SEL) and
       feeds the sense and the diodes from a supply that SEL holds at VSS,
       and its first 0.8 V evaluation gives 0.903 V at tt and 0.808 V at ss.
       The bench of a clocked row waits for the redraw. *Open.*
   * - W3
     - Under mismatch the supply charge depends on the data. In samples 1
       to 3 the energy with X = 1 less that with X = 0 is -0.09 fJ,
       0.26 fJ and 0.25 fJ, against 0.012 fJ or less for the unchanged XOR,
       and over 30 samples the spread over the four data pairs averages
       0.45% and reaches 1.34%, against at most 0.28% over 10 samples of
       the unchanged XOR.
     - high
     - As for W1, and add a mismatch case to the energy bench.
     - The study's ``-charge_samples 30`` states the spread over 30 samples
       at tt. hold_7 spreads 0.47% on average and 1.40% at worst, hold_26
       1.93% and 5.59%, against 0.22% and 0.40% for the unchanged XOR
       (Load-window study, section Cost of the candidates). Not fixed.
       *Open.*
   * - W4
     - A capacitor stands in for the heavy end. Driving a real hold_7 B
       input plus 0.93 fF gives 0.376 V to 0.381 V at ss and 100 MHz,
       against 0.420 V to 0.422 V into 5.6 fF, and the B input's 4.67 fF was
       measured with the unchanged driver.
     - medium
     - Run the window with driven inputs counted by kind, and measure the
       input loads again with the changed cell.
     - The study's heavy end of gate inputs (``-heavy 1B+10um``) loads the
       candidate with a B input of its own kind and 10 um of Metal2. hold_26
       gives 0.343 V there at ss and 100 MHz, against 0.389 V into 5.6 fF.
       The input loads of the redrawn cell wait for the redraw. *Open.*
   * - W5
     - The swing creeps with the clock rate, the fault that R1 rejected. At
       5.6 fF it is 0.420 V at 100 MHz and 0.352 V at 10 MHz at ss, because
       the floating low output rises after the cut, from 0.675 V to
       0.725 V.
     - medium
     - Hold the low output weakly after the cut instead of opening the
       diodes' source.
     - The sixth round traces the rise to the floating diodes' source, which
       hands its charge to the low output. Pulling the source down after the
       trip (hold_8 to hold_34) removes the rise, and a slow pull-down keeps
       the lift-back that offsets the load. hold_26 still moves by about
       30 mV between 100 MHz and 10 MHz at each corner, through the
       pull-down's late coupling into the output. *Open.*
   * - W6
     - The energy and the area are costly for what they buy. The lift
       capacitor takes 12.2 fJ from the clock and the refill of the lifted
       node 12.0 fJ, more than the whole unchanged XOR's 20.3 fJ, so the
       0.4 V setting now costs more than the 0.8 V setting. C1b, its switch
       and its reset stay drawn though unused.
     - medium
     - Remove the C1b path and size the lift against the window it buys.
     - The study's ``remove`` edit takes C1b, its switch and its reset out
       (2.33 um2 in hold_26), and ``-split`` meters each part. hold_26 draws
       69.0 fJ and adds 23.0 um2, against the plan's 30 fJ and 10 um2, and
       both misses are listed in ``signoff/pending``. *Open.*
   * - W7
     - The routed block's nets of up to 6.75 fF lie outside the window at
       the 0.8 V setting, which ends at 6.5 fF, 0.683 V there without
       mismatch.
     - medium
     - Split those nets or drive them with a _2 cell.
     - The load-window rows of ``signoff/pending``. *Open.*
   * - W8
     - The runner dropped the 0.8 V swings at a window end that it had
       moved, because it rewrote 6.50 as 6.5.
     - low
     - Keep the grid's spelling of each load.
     - ``study::loads_between`` and its tests in
       ``tests/test_study_window.tcl``. *Fixed.*
   * - W9
     - The plan gives 10 um of Metal2 as about 0.7 fF, where the study and
       the checks use 0.93 fF.
     - low
     - Use one figure.
     - The kit uses 0.093 fF per um from the tech LEF (DyCML gates,
       section Ratings). The plan's figure is not used.

The review also found that 20 ps and 200 ps edges move the swing by 4 mV or
less, that the lifted node peaks at 1.33 V at tt and 1.19 V at ss, a forward
bias of its junctions that the models hold and that is negligible, and that
a first level loaded to the heavy end of its window moves the swing by
1 mV or less. Its verdict is that hold_7 is not drawn as it is. A revised
candidate needs a diode path that is open and a lifted node that is defined
at SEL high, a low output that is held after the cut, larger sense and
diode devices, and window, mismatch and energy rows measured with gate
loads.


Findings on the level stop
--------------------------

The fourth version of the plan makes the gate stop its falling output at a
level. One more review read it against the requirements and the study's
measured figures, by arithmetic alone, and raised R19 to R23. The sixth
round of the Load-window study works on them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - At the 0.8 V setting the low output sits near 0.3 V, so a sense PMOS
       on the lifted node keeps about 1 V of drive and drains the node at a
       rate set by the clock and by its own threshold. sense_1 drew 51 fJ to
       65 fJ against 27.4 fJ.
     - high
     - SEL high also stops the lift and the sense devices' sources, and the
       energy runs at the 0.8 V setting at both rates and over samples.
     - The study's energy split (``-split``) meters the sense and the
       diodes at both settings and rates. In hold_7 the sense draws
       0.02 fJ at 100 MHz and 0.25 fJ at 10 MHz at the 0.8 V setting. The
       candidates on the SEL fixes draw nothing through the sense and the
       diodes there, and hold_26 draws 29.10 fJ at both rates. At the 0.4 V
       setting hold_26 still draws 18.6 fJ more at 10 MHz than at 100 MHz,
       because its sense node stays between the rails (Load-window study,
       section Cost of the candidates). The energy bench of the redrawn cell
       over samples comes with the redraw (step 5). *Open.*
   * - R20
     - The idle copy of the power-term bench never fires its sense, so it
       cancels the clock but not the lifted node's refill of about 12 fJ, and
       a factor of 2 in C_L would hide in the miss.
     - high
     - The bench feeds the lifted node's precharge from its own source,
       prints its charge, checks it against the node's capacitance times
       its sag, and takes it out of the simulated side.
     - The study's refill meter already takes the lifted node's refill apart
       from the rest of the supply (Load-window study, section Sixth
       round). The power-term bench is step 9 of the plan. *Open.*
   * - R21
     - The window's 30 samples at two ends, two settings, two corners and
       two rates are about 480 decks of 16 s for one cell, far past the CI
       budget.
     - high
     - ``make samples`` runs them into a committed report, and CI runs a
       fixed subset and compares it with the report.
     - Not built. The sixth round runs its samples outside CI and states
       each command line with its CPU time. ``make samples`` comes with the
       redrawn cells (step 5). *Open.*
   * - R22
     - The clock-delay rule was checked at ss only, while the gates'
       evaluation time shrinks less from ss to tt than a CMOS delay does,
       and a third level at 100 MHz loads a gate less than its rated input.
     - medium
     - td is at least the 90% evaluation time plus 0.3 ns at every corner,
       from the delay network's own delay, and the 100 MHz heavy-end rows
       clock the loading gates on the cell's own rail.
     - The study's heavy end of gate inputs (``-heavy 1B+10um``) clocks its
       loading gates on the candidate's own rail at 100 MHz, and
       ``tests/test_study_round6.tcl`` checks the decks. The cascade bench on
       the extracted delay network waits for clkbuf_dyc_2 and the
       demonstrator's delay network (steps 10 and 11). *Open.*
   * - R23
     - hold_7's lift capacitor and refill take 24.2 fJ, its hold capacitor
       about 10 um2, and its nominal spread of 113 mV leaves 7 mV of the band
       for mismatch.
     - medium
     - Split the stop's energy and area by part before it is drawn, try a
       stop without diodes and with a smaller lifted node first, and list
       any gap to the aims with its value.
     - The sixth round splits hold_7 by part (12.2 fJ for the lift capacitor,
       12.0 fJ for the refill, 10.2 um2 for the hold capacitor), tries the
       trim family without diodes first, and lists the chosen stop's misses
       of the energy and area aims in ``signoff/pending``. *Open.*

Review of the sixth round's choice
----------------------------------

The stop that the sixth round of the Load-window study takes forward,
hold_26, was reviewed once against the requirements and the plan. The
review reran the study's runner for hold_26, which reproduced its nominal
figures, and ran about 100 decks of the study's form in its own scratch
folder. Its decks were scratch runs and are not kept in the project, so
the figures here are the review's own. Y5's wiring is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The swing moves with the evaluation time in both directions, so
       10 MHz and 100 MHz do not bound it. At ss and 5.6 fF it is 0.391 V
       at 100 MHz, 0.342 V at 50 MHz, 0.353 V at 25 MHz and 0.365 V at
       10 MHz. At one B input plus 10 um it falls to 0.319 V at 50 MHz and
       to 0.317 V with the 5 ns evaluation of a first-level gate at
       100 MHz, below the band without mismatch. The diodes lift the low
       output back after the peak at 3 ns, and only the slow pull-down of
       their source brings it down again. hold_7 moves in one direction.
     - high
     - Judge the window over every evaluation time from the 100 MHz read
       to the 10 MHz read, and make the pull-down act before the lift-back
       ends, or remove the lift-back.
     - Not built. The study's runner reads two evaluation times.
       *Open.*
   * - Y2
     - At ss and 100 MHz the cut node still sits at 1.35 V at the read and
       falls 4 ns to 5 ns after the clock edge, so the ss swing follows the
       bench's fixed 2.5 ns delay between levels. With a 2.8 ns delay the
       heavy end gives 0.330 V. Measured to the level that the stop reaches
       at 10 MHz, the 90% evaluation time at ss and 5.6 fF is 2.20 ns to
       2.25 ns, against the study's 2.001 ns and the limit of 2.2 ns.
     - high
     - Run the window with the delay that the delay network gives at each
       corner, and measure the evaluation time against the stop's own
       level.
     - Not built. The cascade bench on the extracted delay network waits
       for steps 10 and 11 of the plan (R22). *Open.*
   * - Y3
     - The supply charge shows the output bit. Over 10 samples at tt the
       spread over the data is 1.42 fJ on average and 4.00 fJ at worst at
       100 MHz, and 2.84 fJ and 7.04 fJ at 10 MHz, against 0.043 fJ and
       0.062 fJ, and 0.021 fJ and 0.034 fJ, for the unchanged XOR. That is
       33 times and 135 times as much charge. The difference follows the
       output value.
     - high
     - Make the charge spread a condition of the choice, in fJ and in
       percent, at both rates and at ss.
     - The study's ``-charge_samples`` states the spread in percent at
       100 MHz and tt, and the miss is listed as
       ``release:stop:charge_spread``. The 10 MHz and ss cases are not
       run. *Open.*
   * - Y4
     - The shortfall was not given in inputs and wire, and the worst low
       sample is 0.324 V at 5.6 fF, 16 mV below the band, not 15 mV.
     - medium
     - State the load that holds under the samples in inputs and wire,
       with the corrected margins.
     - The Load-window study, section The chosen stop, now states that
       hold_26 holds no load under the samples, 0 A and 0 B inputs and no
       wire, and gives the 16 mV. Samples at loads between 2 fF and 5.6 fF
       were not run, since a window must contain 2 fF. *Fixed.*
   * - Y5
     - The stop's ten new nodes carry no wiring in the study. With an
       estimate of 0.2 fF to 0.6 fF on each, and 0.4 fF more on each of X
       and X_N, the top of the band at tt rises by 6 mV to 8 mV.
     - medium
     - Put estimated or extracted wiring on the stop's nodes before the
       choice is final.
     - Not built. The redrawn cell's extraction would give it. *Open.*
   * - Y6
     - A SEL change in the middle of an evaluation gives a swing in
       neither band when SEL falls, 0.642 V at tt and 0.560 V at ss, with
       the right logic value, and the next evaluation is back in band.
     - low
     - State that SEL changes only while the clock is low, or that the
       evaluation in which it changes has no stated swing, and bench that
       rule.
     - The study's ``-sel_switch`` changes SEL while both clocks are low.
       The rule is for the plan. *Open.*
   * - Y7
     - The choice rests on unequal evidence. hold_16 fails fewer sample
       cases at 2 fF and costs less, but was never sampled at its heavy
       end, hold_23 (the SEL fixes on hold_16's lift) was never sampled,
       and hold_7 has 10 samples on the fifth round's bench only.
     - medium
     - Run hold_23 and hold_7 with the SEL fixes on one complete bench
       before choosing.
     - Not built. *Open.*
   * - Y8
     - The energy miss quotes 69 fJ at 100 MHz. hold_26 draws 87.6 fJ at
       10 MHz and 96.7 fJ on one sample, against the aim of 30 fJ.
     - low
     - State both rates and the worst sample.
     - ``release:stop:energy`` gives both rates. The worst sample is the
       review's own figure. *Open.*
   * - Y9
     - The data pattern always alternates the falling output. A pattern
       that repeats it raised hold_26's nominal spread from 0.198% to
       0.245% at 100 MHz and moved the swings by 1 mV at most.
     - low
     - Add a repeating pattern to the energy and sample runs.
     - Not built. *Open.*
   * - Y10
     - The high output rises 55 mV to 63 mV above VDD at ss and 100 MHz,
       with the lifted node at 1.39 V at tt and 1.25 V at ss, and the study
       does not report the high side.
     - low
     - Report the high side with the window.
     - Not built. The runner reads the swing only. *Open.*

The review's verdict is that hold_26 is not drawn. Its nominal window
holds only at the two read times of the bench, its ss figures follow the
bench's clock delay, and its supply charge shows the output bit. hold_7
moves with the rate in one direction, costs about 20 fJ less and leaks
less. The next round has to time the diodes' pull-down so that the swing
moves in one direction with the evaluation time, and compare hold_23 and
hold_7 with the SEL fixes on one bench that reads every evaluation time.

Findings in use
---------------

These findings came from benching the signed-off cells in the ways that a
user drives them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - F1
     - Full-swing data changed late in the precharge left the 0.4 V swing
       below its band.
     - The gate guide states when such data may change.
     - Rows ``xor2_full_swing_*`` of the bench
       ``dycml_xor2_1_full_swing``.
   * - F2
     - The Verilog models computed while CLK was high, so a second level
       on its first level's rail passed logic simulation.
     - The models take their pairs as CLK rises and give unknowns for a
       pair that is not complementary.
     - ``tests/test_models.tcl``.
   * - F3
     - The documents claimed a data-free supply charge for full-swing
       inputs, SEL changes while CLK is high and a function for
       ``dycml_block``.
     - Each statement now names where it holds.
     - The README, the gate guide and Routed blocks.
