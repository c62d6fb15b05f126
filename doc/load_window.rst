Load-window study
=================

This page compares ways of widening the load window of dycml_xor2_1 at the
0.4 V setting. Each candidate is the extracted XOR with a few named device
edits, so every figure here is that of the schematic with the extracted
parasitics added, not of a redrawn cell. The study picks one change to take
forward and shows where it still falls short of the window that the kit
asks for.

The first three rounds ran on the first drawing of the XOR, with C1a at
0.44 um and input loads of 2.38 fF for A and 4.61 fF for B at ss. The cell
has since been redrawn for pin access, with C1a at 0.39 um and input loads
of 2.13 fF and 4.67 fF (DyCML gates, section Ratings). The fourth round runs
on that drawing, and so does the runner as it stands. The first three
rounds have not been run again on it.

Running the study
-----------------

You need the extracted XOR. After ``make all``, run
``signoff extract signoff/dycml.toml dycml_xor2_1``, which writes
``build/extracted/dycml_xor2_1.spice``, the same netlist that signoff's own
runs simulate. Then run the study from the top of the checkout.

::

    tclsh study/load_window.tcl -jobs 6 -loads "1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.5 4 4.5 5 5.5 6 7 8"

Every figure on this page comes from that command line. It made 344
ngspice runs in 580 s of wall time and 3175 s of user CPU time (plus 37 s of
system time, as reported by GNU time), six runs at once on a machine that
was running other simulations. Each run uses one ngspice thread. ``-jobs``
(or ``STUDY_JOBS``) sets how many run at once, up to the number of cores,
and ``-only`` runs the named candidates. The runner writes a summary and
the lowest and highest swing of every run to ``build/study/summary.txt``
and ``build/study/swings.txt``. It stops with the name of the run folder
when ngspice fails or a figure can't be read.

How a candidate is built
------------------------

``study/candidates.tcl`` lists the candidates. Each one is a list of edits
to the extracted subcircuit. An edit resizes a device, adds a device line or
moves one terminal of a device to a new node. A candidate names an extracted
device by its role, such as ``@q1`` or ``@c1a``, which the list defines by the
device's gate node and the two nodes of its channel. Magic numbers the
extracted devices afresh with every drawing, so a name such as ``X6`` would
point at another device after a redraw. A role that matches no device, or
more than one, stops the runner. The runner writes the edited
subcircuit under a new name and leaves every extracted capacitor in place.
Added devices have no parasitics of their own. A resized device keeps its
extracted diffusion areas and perimeters, because Magic puts the whole
diffusion of a node on one of its devices.

The added area is the change in the sum of W times L, plus an allowance of
0.68 um for each um of added device width, which stands for the contacted
diffusion on both sides of a device. It is an estimate, not a drawing.
dycml_xor2_1 is 9.60 um by 7.56 um, or 72.6 um2.

Cases and figures
-----------------

Each deck has the form of the window bench. Two first-level XORs, unchanged
and clocked by the clock-delay rule, drive the candidate, and a capacitor
loads each of X and X_N. The model lines, the options and the data pattern
are those of the sign-off decks. Every load point runs at tt and ss, at
100 MHz and 10 MHz. The swings are read by the bench figure script, so a
point holds four input pairs in each of four cases.

The runner starts at 2 fF and steps outward on the load grid until a point
has a swing outside 0.34 V to 0.46 V. The window is the widest run of loads
around 2 fF where every swing of every case is in band. The 0.8 V setting is
then run at 2 fF and at both ends, and an end that leaves 0.68 V to 0.92 V
moves one point inward. The grid is 0.25 fF apart up to 3 fF, so a window's
true ends lie less than one step outside the stated ones.

The energy is the mean over three cycles of the charge that the candidate
draws from its own supply, times the supply, at tt and 100 MHz into 2 fF. The
90% evaluation time is the slowest one at ss and 100 MHz over the window at
both settings, or at 2 fF when there is no window. The specification allows
2.2 ns. The loads of the inputs are those of the input bench at ss, with
Metal2 at 0.093 fF per um. The first three rounds state their heavy ends with
the first drawing's loads, 2.38 fF for an A input and 4.61 fF for a B input.

Mismatch is left out. Every figure is a nominal run at its corner.

Candidates
----------

==========  ==================================================================
Family      Change
==========  ==================================================================
clamp       An NMOS follower with its gate on VDD feeds each of X and X_N
            from its own PMOS switch, whose gate is SEL, so the clamp is off
            at the 0.8 V setting. C1a is lengthened so that the charge no
            longer ends the fall. clamp_6 to clamp_8 also widen the network.
sense       Two PMOS with their gates on X and X_N pull a sense node up
            against a long NMOS, and an inverter turns off an NMOS in series
            with Q1. An NMOS on SEL bypasses it at the 0.8 V setting.
steer       Shorter or wider network devices, a wider Q1, and C1a resized
            with them.
fixed       An NMOS gate capacitor on each of X and X_N, with C1a scaled up.
light       Narrower or shorter B devices.
==========  ==================================================================

The sizes of each variant are in ``study/candidates.tcl``.

Results
-------

The window is given in fF on each of X and X_N, and its heavy end as the
inputs and Metal2 wire that it holds. The area is added to the cell, in um2.
E is the energy per cycle in fJ and t90 the 90% evaluation time at ss in ns.
The last column is the lowest 0.4 V swing at 2 fF in volts.

==========  ============  ===========  ===========  ========  ========  ========  ==========
Candidate   Window, fF    Heavy end    Added, um2   E 0.4 V   E 0.8 V   t90 ss    Lowest
==========  ============  ===========  ===========  ========  ========  ========  ==========
baseline    1.75 to 2.00  21 um        0.00         20.21     27.44     2.042     0.346
clamp_1     none          none         1.51         20.75     28.01     1.955     0.367
clamp_2     none          none         1.57         21.30     28.11     1.787     0.372
clamp_3     2.00 to 2.50  1 A + 1 um   1.84         20.76     28.21     1.991     0.343
clamp_4     none          none         1.90         21.31     28.32     1.780     0.346
clamp_5     none          none         1.68         20.76     28.11     1.954     0.354
clamp_6     1.50 to 2.25  24 um        5.62         20.83     29.71     1.847     0.346
clamp_7     none          none         5.81         21.01     29.83     1.768     0.338
clamp_8     none          none         3.39         20.97     28.92     1.797     0.352
sense_1     none          none         3.39         21.89     64.96     2.203     0.327
sense_2     none          none         4.78         22.25     50.51     2.204     0.311
sense_3     none          none         5.43         22.26     52.14     2.206     0.292
sense_4     none          none         5.07         22.19     52.23     2.223     0.307
sense_5     none          none         4.58         21.85     50.82     2.221     0.323
steer_1     none          none         -0.39        20.07     26.62     2.120     0.273
steer_2     none          none         0.08         20.88     28.41     2.276     0.191
steer_3     1.75 to 2.00  21 um        1.69         20.24     28.27     1.964     0.346
steer_4     none          none         1.72         20.54     28.33     1.904     0.377
steer_7     2.00 to 2.25  24 um        1.71         20.40     28.31     1.947     0.363
steer_8     1.75 to 2.25  24 um        3.98         20.57     29.23     1.892     0.356
steer_5     none          none         0.97         21.93     30.92     2.239     0.241
steer_6     none          none         1.05         22.76     31.10     2.155     0.325
fixed_1     none          none         1.24         20.75     29.25     2.036     0.257
fixed_2     none          none         1.35         21.93     29.51     1.972     0.332
fixed_3     none          none         2.65         23.15     31.35     1.957     0.296
light_1     none          none         -0.91        20.09     26.63     2.181     0.237
light_2     none          none         -0.26        20.12     26.94     2.105     0.263
light_3     none          none         -0.75        20.19     27.09     2.115     0.330
==========  ============  ===========  ===========  ========  ========  ========  ==========

The chosen change
-----------------

clamp_3 is the choice. It is the only candidate whose window reaches one A
input, it adds the least area of the clamps that hold a window, and it
costs 2.7% more energy per cycle at the 0.4 V setting and 2.8% more at the
0.8 V setting. clamp_6 has the widest window in fF, but its heavy end of
2.25 fF holds no input, and it adds three times the area.

=========  =========  ========  =========  ========
Load, fF   tt 100MHz  tt 10MHz  ss 100MHz  ss 10MHz
=========  =========  ========  =========  ========
1.75       0.458      0.374     0.384      0.343
2.00       0.449      0.374     0.370      0.343
2.25       0.438      0.374     0.356      0.343
2.50       0.425      0.374     0.342      0.342
2.75       0.412      0.374     0.330      0.342
=========  =========  ========  =========  ========

The table gives clamp_3's lowest swing in volts at the 0.4 V setting, except
at 1.75 fF, where the highest swing at tt and 100 MHz, 0.462 V, ends the
window. At 10 MHz the swing stops at the clamp level, 0.374 V at tt and
0.343 V at ss, whatever the load. At 100 MHz the followers have not yet
caught the fall, so the swing still follows the charge, and the ss case
ends the window at 2.50 fF. At the 0.8 V setting clamp_3 gave 0.726 V to
0.831 V at 2 fF and 2.5 fF.

To draw clamp_3 into the cell, you add two NMOS followers of 0.5 um by 0.13
um, gate on VDD and source on X or X_N, and two PMOS of 0.6 um by 0.13 um
from VDD to each follower's drain, gate on SEL. The two drains must stay
separate. A shared drain lets the high output feed the low one through both
followers, and an earlier version of the candidate list that shared it left
the clamp on at the 0.8 V setting. C1a doubles in length, from 0.13 um to
0.26 um. The followers and their switches must be matched between X and X_N
like the rest of the network, and the redrawn cell must be extracted and run
again, since the followers' diffusion adds to the capacitance of X and X_N.

Where the window falls short
----------------------------

No candidate reaches the window that the kit asks for, which must reach one
B input plus 10 um of Metal2, about 5.5 fF. The heaviest end reached is
2.50 fF, by clamp_3, which holds one A input and 1 um of wire. Three
things stand in the way.

* At ss and 100 MHz the fall has not ended when the clock falls. The
  baseline gives 0.346 V there at 2 fF against 0.410 V at 10 MHz, so the
  lowest swing of the table is set by speed, not by charge.
* clamp_3's level at ss and 10 MHz is 0.342 V to 0.343 V, 2 mV to 3 mV
  above the band, so a follower whose threshold moves by a few millivolts
  takes it out. The study has no mismatch runs, so that margin is unknown.
* The sensed stop never tripped at the 0.4 V setting. At tt and 10 MHz
  sense_1 reached 0.468 V to 0.470 V, above the baseline's 0.451 V, so no
  stop acted. Its sense PMOS has only the swing, about
  0.45 V, as gate drive. The series device and the sense gates only slowed
  the fall, and the 90% evaluation time at ss is 2.20 ns to 2.22 ns, past
  the limit. At the 0.8 V setting the sense gate draws current while an
  output sits 0.8 V low, which raises the energy to 51 fJ to 65 fJ.

Wider network devices narrowed the spread at 2 fF from 1.30 (0.451 V over
0.346 V) in the baseline to 1.24 in steer_8, which widened the window to
1.75 fF to 2.25 fF. Shorter network devices, a wider Q1, a larger fixed
capacitance and lighter B devices all put the ss swing at 100 MHz below the
band at 2 fF. The B input loads of the light candidates were not measured,
so their windows could not have been stated in inputs.

Review
------

One review of clamp_3 against the requirements found that the clamp level
sits too near the band's low end to survive the 30 mismatch samples, that
200 ps CLK edges end the window short of one A input, and that the
demonstrator's key-XOR net misses both bands. Its findings, V1 to V6, are on
the Design review page. clamp_3 is therefore not drawn as it is. The
next round re-centres and re-sizes the follower and adds mismatch samples
and the 20 ps and 200 ps edges to the study's window search.

Second round
------------

The second round adds CLK edges and mismatch samples to the window search
and tries followers that are larger and sit higher in the band. Each
sample draws the kit's mismatch libraries at its corner with its number as
the seed, in the form of signoff's samples rows. signoff draws its samples
at tt only. This round draws them at tt and at ss.

::

    tclsh study/load_window.tcl -jobs 4 -runs build/study2 -only baseline,clamp_3,ratio_1,ratio_3 -edges "20 50 200" -samples 10 -sample_corners "tt ss" -sample_edges 50 -loads "1.5 1.75 2 2.25 2.5 2.75 3 3.5"

It made 336 ngspice runs in 802 s of wall time and 2939 s of user CPU time
(plus 33 s of system time, as reported by GNU time), four runs at once on a
machine that was running other simulations.

``-edges`` sets the CLK edges in ps, ``-samples`` the number of mismatch
samples, and ``-sample_corners`` and ``-sample_edges`` where the samples
run. Every nominal case runs at every edge. The samples of this round ran
with 50 ps edges only, to stay within the time of the round. A load point
runs its samples only once its nominal cases are all in band, and one case
out of band ends the point. Without the new options the runner writes the
decks and run folders of the first round.

New candidates
~~~~~~~~~~~~~~

==========  ==================================================================
Family      Change
==========  ==================================================================
long        The followers of clamp_3 at up to 2 um by 1 um.
stack       Two followers in series on each output, both gates on VDD.
ratio       1 um by 1 um followers whose gate sits on a level below VDD, set
            by a long PMOS, on while SEL is low, against a longer NMOS with
            its gate on VDD.
thick       Thick-oxide followers. These were written but not run.
==========  ==================================================================

At 2 fF and 50 ps edges, without mismatch, every long and stack variant
put the level far below the band. A longer follower has a lower threshold
in this kit, so its level at ss and 10 MHz fell from 0.343 V in clamp_3 to
0.16 V to 0.23 V. Only the ratio family sets the level in the band with a
follower of 1 um2, which by the review's figure of 15.3 mV per sigma at
0.065 um2 gives about 3.9 mV per sigma.

Results
~~~~~~~

The table gives the lowest and highest 0.4 V swing at 2 fF over the nominal
cases at 20, 50 and 200 ps, and then over the 10 samples at each corner and
rate, with the number of the 40 sample cases out of band. No candidate
passed 2 fF, so the search never left the anchor.

==========  ============  ===============  ===============  ============
Candidate   Window, fF    Nominal, V       Samples, V       Samples out
==========  ============  ===============  ===============  ============
baseline    none          0.341 to 0.452   0.316 to 0.452   5 of 40
clamp_3     none          0.343 to 0.456   0.308 to 0.468   11 of 40
ratio_1     none          0.344 to 0.4603  not run          not run
ratio_3     none          0.312 to 0.446   not run          not run
==========  ============  ===============  ===============  ============

* The baseline's samples fall out at ss and 100 MHz, 5 of 10, down to
  0.316 V.
* clamp_3's samples fall out at ss and 10 MHz (5 of 10, down to 0.308 V),
  rise out at tt and 100 MHz (4 of 10, up to 0.468 V), and fall out once
  at tt and 10 MHz (0.336 V) and once at ss and 100 MHz, just below
  0.340 V.
* ratio_1 misses by 0.3 mV before mismatch. Its swing at tt and 10 MHz is
  0.4603 V with 20 ps edges. Its level moves much less with the rate than
  clamp_3's, 0.458 V at 10 MHz against 0.439 V to 0.453 V at 100 MHz at tt,
  and it sits at 0.412 V at ss and 10 MHz. Its swing at ss and 100 MHz,
  0.344 V with 200 ps edges, is 4 mV above the band.
* ratio_3 raises the gate level, which puts ss at 10 MHz at 0.312 V.

No candidate holds a window that contains 2 fF under mismatch and the
three edges, so each falls short of one B input plus 10 um of Metal2,
about 5.5 fF, by the whole of it.

The energy and the 90% evaluation time are taken as in the first round,
at 2 fF since no candidate has a window. The area is added to the cell, in
um2. ratio_1 and ratio_3 differ only in the divider's PMOS, 0.15 um by
4 um in ratio_1 and 0.3 um by 2 um in ratio_3.

==========  ==========  ========  ========  ========
Candidate   Added, um2  E 0.4 V   E 0.8 V   t90 ss
==========  ==========  ========  ========  ========
baseline    0.00        20.21     27.44     2.042
clamp_3     1.84        20.76     28.21     1.954
ratio_1     6.69        20.76     28.03     2.001
ratio_3     6.80        20.76     28.04     1.957
==========  ==========  ========  ========  ========

The divider of ratio_1 draws too little to show in the energy at 100 MHz.
At the 0.8 V setting every candidate stayed in band at 2 fF in every
nominal case and in all 40 of its sample cases. The next step is a ratio
follower whose gate sits a few mV higher than ratio_1's, so that tt at
10 MHz comes off 0.46 V, run with its samples. The ss case at 100 MHz,
0.344 V with 200 ps edges before mismatch, leaves it little room there.

Third round
-----------

The third round tries to lower ratio_1's level at tt by 10 mV to 20 mV while
keeping its swing at ss and 100 MHz. Every variant keeps ratio_1's switches,
C1a at 0.26 um and the divider's NMOS of 0.15 um by 10 um unless the table
says otherwise.

==========  ===============  ====================  ================
Candidate   Follower, um     Divider PMOS, um      Divider NMOS, um
==========  ===============  ====================  ================
ratio_4     1 by 1           0.15 by 3.5           0.15 by 10
ratio_5     1 by 1           0.15 by 3             0.15 by 10
ratio_6     1.5 by 1         0.15 by 4             0.15 by 10
ratio_7     2 by 1           0.15 by 4             0.15 by 10
ratio_8     1 by 1           0.15 by 4             0.15 by 12
ratio_9     1 by 1           0.15 by 4             0.15 by 14
ratio_10    1 by 1           0.15 by 2             0.15 by 10
ratio_11    1 by 1           0.15 by 1             0.15 by 10
ratio_12    1 by 1           0.3 by 4              0.15 by 10
ratio_13    1.2 by 1         0.15 by 4             0.15 by 10
ratio_14    1 by 1.1         0.15 by 4             0.15 by 10
==========  ===============  ====================  ================

Screening
~~~~~~~~~

Each variant ran at 2 fF with 20, 50 and 200 ps edges and no samples, in
two runs of the runner with ``-only``, ``-loads 2``,
``-edges "20 50 200"`` and the run folders ``build/study3_screen`` and
``build/study3_screen2``. The table gives the lowest swing at ss and
100 MHz with 200 ps edges, the case that sets the low end, and the
highest swing at tt and 10 MHz with 20 ps edges, which sets the high end,
in volts.

==========  =============  =============  ==============
Candidate   ss 100MHz low  ss 10MHz low   tt 10MHz high
==========  =============  =============  ==============
ratio_1     0.344          0.411          0.460
ratio_4     0.343          0.411          0.460
ratio_5     0.343          0.411          0.460
ratio_6     0.321          0.400          0.448
ratio_7     0.301          0.389          0.436
ratio_8     0.343          0.411          0.460
ratio_9     0.343          0.411          0.460
ratio_10    0.342          0.408          0.459
ratio_11    0.338          0.316          0.395
ratio_12    0.342          0.406          0.459
ratio_13    0.334          0.408          0.455
ratio_14    0.344          0.411          0.460
==========  =============  =============  ==============

The figures are rounded to 1 mV. A high figure of 0.460 V is out of band
for ratio_1, ratio_4, ratio_8 and ratio_14 and in band, by less than
0.5 mV, for ratio_5 and ratio_9.

No variant does what the round asked. A wider follower lowers the level at
tt, by 12 mV at 1.5 um, but it lowers the swing at ss and 100 MHz by twice
as much, so ratio_6 and ratio_7 fall below the band there. The divider
hardly moves the level until its PMOS is short. From 4 um down to 2 um the
tt level falls by 1 mV, and at 1 um it falls by 65 mV at tt and by 95 mV
at ss, so the divider offers no setting near ratio_1 that lowers tt alone.
ratio_10 was run with samples because it passes 2 fF before mismatch with
the most margin at tt and 10 MHz, 1 mV, that keeps ss and 100 MHz within
2 mV of ratio_1. ratio_12 gives the same figures with more area.

::

    tclsh study/load_window.tcl -jobs 4 -runs build/study3 -only ratio_10 -edges "20 50 200" -samples 10 -sample_corners "tt ss" -sample_edges 50 -loads "1.5 1.75 2 2.25 2.5 2.75 3 3.5 4 4.5 5 5.5 6"

It made 104 ngspice runs in 255 s of wall time and 930 s of user CPU time
(plus 10 s of system time, as reported by GNU time), four runs at once on
a machine that was running other simulations, among them the second
screening run.

==========  ============  ===============  ===============  ============
Candidate   Window, fF    Nominal, V       Samples, V       Samples out
==========  ============  ===============  ===============  ============
ratio_10    none          0.342 to 0.459   0.317 to 0.462   5 of 40
==========  ============  ===============  ===============  ============

* 4 of the 10 samples at ss and 100 MHz fall below the band, down to
  0.317 V, and one sample at tt and 100 MHz rises to 0.462 V.
* The samples at 10 MHz stay in band, 0.402 V to 0.413 V at ss and
  0.455 V to 0.460 V at tt.
* At the 0.8 V setting every nominal case and all 40 sample cases stayed
  in band at 2 fF, 0.744 V to 0.842 V.

ratio_10 holds no window under the three edges and the 10 samples at tt
and ss, because 2 fF itself fails. The window reached is therefore none,
0 fF, which holds no A input (2.38 fF), no B input (4.61 fF) and no wire.
It falls short of one B input plus 10 um of Metal2, 5.54 fF, by the whole
of it. Before mismatch, ratio_10 holds 2 fF alone, which is 21 um of
Metal2 and no input, 3.54 fF short of that target. The load grid beyond
2 fF was not run, because the search stops at the first point out of band.

ratio_10 adds 6.39 um2 to the cell, draws 20.76 fJ at the 0.4 V setting and
28.03 fJ at the 0.8 V setting, and its slowest 90% evaluation time at ss is
1.999 ns. The ss case at 100 MHz, which is set by speed rather than by the
clamp, is the limit. No follower or divider tried in this round raises it,
so the next change has to speed the fall at ss rather than move the clamp
level.

What speeding the fall would take
---------------------------------

This section is an estimate from recorded figures, not a run. It uses the
redrawn cell.

Widening Q1 and the network by a factor k speeds the fall about k times,
but it also makes the inputs of the next gate about k times heavier. The B
input's load of 4.67 fF at ss (row ``xor2_input_load_b``) holds 2.69 fF of
wiring in the netlist that ``signoff extract`` writes, so about 1.98 fF of
it grows with the devices. Today's gate reaches the band at ss and 100 MHz
only just, at 2 fF (0.345 V in the CI run's sign-off). For a gate k times
wider to drive one B input of its own kind and 10 um of Metal2 as fast as
today's gate drives 2 fF, 2k fF must reach 1.98k fF plus 2.69 fF plus
0.93 fF, which needs k of about 180. Widening alone therefore cannot reach
the window, and the gate has to drive more charge per unit of input
capacitance, for example through a larger input swing or a shorter
network, which the first round found to lose swing at ss (steer_1 and
steer_2).

The bench that measures a gate driving a gate shows a second limit. Under
the clock-delay rule a level's clock rises td after the level before, and
td may be 2.5 ns, so at 100 MHz a third level's clock would rise as the
first level's falls. A gate with DyCML-driven inputs can then drive another
DyCML gate only below 100 MHz, which is why ``dycml_xor2_1_inputs`` runs at
50 MHz. At 100 MHz, the gates that drive gate inputs are the first level,
whose own inputs swing fully. The plan's rule asks for both at once, and
the window might be stated for each level and rate instead. That choice
belongs to the plan and is not made here.

Fourth round
------------

The fourth round asks whether a stop that acts at a level can hold the
swing over the whole load range that the kit asks for, about 2 fF to 5.6 fF.
It runs on the drawing with pin access, with 50 ps CLK edges and no
mismatch samples. Every load of the grid is run at the 0.4 V setting, past
the end of any window, so that the swing can be read at the heavy end too.

::

    tclsh study/load_window.tcl -jobs 6 -runs build/study4 -only baseline,surplus_1,cut_1,cut_2,cut_3 -sweep -loads "1.75 2 2.5 3 4 5 5.6"
    tclsh study/load_window.tcl -jobs 7 -runs build/study4_lift -only lift_1,lift_2,lift_3 -sweep -loads "1.75 2 2.5 3 4 5 5.6"
    tclsh study/load_window.tcl -jobs 3 -runs build/study4_hold -only hold_1,hold_2 -sweep -loads "1.75 2 2.5 3 4 5 5.6"
    tclsh study/load_window.tcl -jobs 7 -runs build/study4_hold2 -only hold_3,hold_4 -sweep -loads "1.75 2 2.5 3 4 5 5.6"

The first made 160 ngspice runs in 289 s of wall time and 1523 s of user CPU
time, the second 96 runs in 241 s and 1158 s, the third 72 runs in 337 s and
783 s, and the fourth 64 runs in 135 s and 760 s (plus 18 s, 16 s, 9 s and 8
s of system time, as reported by GNU time). ``-sweep`` runs the nominal
cases of every load on the grid and takes no samples.

New candidates
~~~~~~~~~~~~~~

==========  ==================================================================
Family      Change
==========  ==================================================================
surplus     C1a of 1.5 um by 1 um, so that D stays low and the charge no
            longer ends the fall.
cut         A cut-off sensed at a level. Two PMOS with their gates on X and
            X_N charge a sense node, which is reset while CLK is low. An NMOS
            on the sense node discharges the gate of a switch in series with
            Q1. A long NMOS with its gate on VDD limits the tail current, so
            that the fall is slow enough for the sense to act. C1a is that of
            surplus_1.
lift        The cut-off above with the sense PMOS sources on a node that is
            precharged to VDD and lifted by a PMOS capacitor from clk_i as the
            gate evaluates, so that the sense conducts after a smaller fall.
hold        The lifted cut-off with a PMOS diode from the lifted node to each
            of X and X_N, meant to hold the falling output at a level while
            the tail still draws current. A PMOS whose gate is the sense node
            opens the diodes' source when the sense trips. Q1 is 0.5 um wide.
            hold_3 and hold_4 put a wider NMOS capacitor on the lifted node,
            so that it lifts less and sags less.
==========  ==================================================================

Results
~~~~~~~

The table gives the lowest and highest 0.4 V swing in volts over the seven
loads from 1.75 fF to 5.6 fF at each corner and rate, and the ratio of the
highest swing to the lowest over all of them. The band's ratio is 1.35.

==========  ==============  ==============  ==============  ==============  =====
Candidate   tt 100MHz       tt 10MHz        ss 100MHz       ss 10MHz        Ratio
==========  ==============  ==============  ==============  ==============  =====
baseline    0.256 to 0.465  0.347 to 0.456  0.206 to 0.392  0.318 to 0.417  2.26
surplus_1   0.718 to 0.743  0.625 to 0.633  0.642 to 0.675  0.549 to 0.557  1.35
cut_1       0.600 to 0.646  0.574 to 0.592  0.441 to 0.585  0.500 to 0.511  1.46
cut_2       0.576 to 0.614  0.556 to 0.578  0.373 to 0.560  0.488 to 0.502  1.65
cut_3       0.604 to 0.649  0.577 to 0.593  0.441 to 0.593  0.501 to 0.512  1.47
lift_1      0.540 to 0.618  0.526 to 0.580  0.462 to 0.559  0.466 to 0.503  1.34
lift_2      0.502 to 0.588  0.488 to 0.561  0.426 to 0.531  0.436 to 0.491  1.38
lift_3      0.464 to 0.559  0.452 to 0.539  0.389 to 0.505  0.405 to 0.476  1.44
hold_1      0.409 to 0.470  0.378 to 0.434  0.365 to 0.436  0.345 to 0.391  1.36
hold_2      0.407 to 0.453  0.365 to 0.400  0.354 to 0.421  0.332 to 0.361  1.36
hold_3      0.453 to 0.482  0.412 to 0.439  0.392 to 0.449  0.358 to 0.382  1.35
hold_4      0.475 to 0.497  0.437 to 0.461  0.409 to 0.464  0.380 to 0.401  1.31
==========  ==============  ==============  ==============  ==============  =====

The area is added to the cell, in um2, as in the first round. E is the
energy per cycle in fJ at tt, 100 MHz and 2 fF, t90 the 90% evaluation time
at ss and 100 MHz in ns, at 2 fF since no candidate has a window. The last
column is the range of the 0.8 V swing at 2 fF over both corners and rates,
against the band of 0.68 V to 0.92 V.

==========  ==========  ========  ========  ========  ==============
Candidate   Added, um2  E 0.4 V   E 0.8 V   t90 ss    0.8 V, 2 fF
==========  ==========  ========  ========  ========  ==============
baseline    0.00        20.31     27.59     2.046     0.757 to 0.851
surplus_1   2.20        30.11     29.31     0.566     0.850 to 0.977
cut_1       5.79        34.02     30.26     2.082     0.676 to 0.980
cut_2       6.24        33.04     28.17     2.202     0.586 to 0.994
cut_3       6.20        36.51     30.25     2.084     0.675 to 0.980
lift_1      8.55        38.64     33.85     2.032     0.732 to 0.971
lift_2      8.65        39.59     34.24     2.038     0.731 to 0.971
lift_3      8.75        40.61     34.62     2.081     0.733 to 0.971
hold_1      9.84        40.16     32.16     2.051     0.714 to 0.983
hold_2      10.65       39.96     32.63     2.071     0.675 to 0.977
hold_3      14.16       42.38     32.62     2.023     0.661 to 0.978
hold_4      16.56       43.41     32.37     1.998     0.669 to 0.979
==========  ==========  ========  ========  ========  ==============

On the drawing with pin access the baseline's window is 2.00 fF alone. At
1.75 fF its highest swing at tt and 100 MHz is 0.465 V, and at 2.5 fF its
lowest at ss and 100 MHz is 0.317 V. At 5.6 fF it falls to 0.206 V.

* A stop at a level removes most of the load. surplus_1 moves by less than
  0.04 V from 1.75 fF to 5.6 fF at each corner and rate, and cut_1 by less
  than 0.05 V everywhere except at ss and 100 MHz. surplus_1's swing sits
  far above the band, and it still moves by about 0.1 V between 100 MHz and
  10 MHz at each corner, so its stop creeps.
* The sensed cut-off ends the fall once the sense PMOS, whose gate drive is
  the fall itself, has charged the sense node, and the output goes on
  falling during the delay of the sense, the cut and the tail. A lighter
  load falls faster and overshoots more, which gives cut_1 0.646 V at 1.75
  fF against 0.600 V at 5.6 fF at tt and 100 MHz.
* At ss and 100 MHz the heavy loads are still falling when the clock falls,
  as in the baseline, so the cut family spreads most there. cut_2's longer
  limiter makes this worse.
* Lifting the sense sources, with a shorter limiter and a wider discharge
  NMOS than cut_1's, lowers the highest swing at tt from 0.646 V to 0.559 V
  in lift_3. The spread over load and corner stays, 1.34 to 1.44, so no lift
  variant lands inside the band. lift_3 comes nearest, 0.389 V to 0.559 V.
* hold_1 comes nearest to the band. Over the whole range from 1.75 fF to 5.6
  fF its swing stays within 0.345 V to 0.470 V, and it leaves the band only
  at tt and 100 MHz, at 1.75 fF and 2 fF, by up to 10 mV. Its ratio of 1.36
  is still above the band's 1.35, before mismatch and the 20 ps and 200 ps
  edges. The wider diodes of hold_2 lower the swings by 2 mV to 34 mV and
  put ss at 10 MHz below the band from 5 fF on.
* A stiffer lifted node narrows the spread but raises the level. hold_4
  spreads least, 1.31, from 0.380 V to 0.497 V, and hold_3 spreads 1.35 from
  0.358 V to 0.482 V. hold_3 leaves the band at tt and 100 MHz up to 4 fF,
  and hold_4 there at every load and also at tt and 10 MHz and at ss and 100
  MHz below 3 fF. Widening the diodes lowers the level but widens the spread
  again, so this family has not yet given the band's ratio at the band's
  level. Its added area, 10 um2 to 17 um2, is 14% to 23% of the cell.
* The larger C1a puts the 0.8 V setting out of band, up to 0.98 V at tt,
  because C1a and C1b then share more charge with the output. A design with
  a stop would need C1b left off at the 0.8 V setting or the stop used at
  both settings.
* Every stop costs energy, 30 fJ to 41 fJ at the 0.4 V setting against 20.3
  fJ, and no run here separates the cost of the larger swing from that of
  the sense and the cut.

A copy of the runner's deck for lift_3 at tt, 100 MHz and 2 fF
(``build/study4_lift/lift_3/0v4_tt_100mhz_2.00/run.sp``), with the
candidate's inner nodes written out, shows where its 0.545 V comes from in
the evaluation that starts at 17.5 ns. The sense node starts to rise when
the falling output is at 1.12 V, the switch in series with Q1 is off 0.32 ns
later with the output at 0.79 V, and the output then falls another 0.13 V to
0.65 V as the tail, which carried the current 0.25 V below it, rises to meet
it. Both parts grow as the load gets lighter, the first with the faster fall
and the second with the smaller share of the output's capacitance.

The same kind of copy for hold_1 at tt, 100 MHz, 2 fF and 5.6 fF shows why
its diodes hold little. The lifted node reaches 1.52 V as the output starts
to fall, sags to about 1.35 V by the time the switch turns off, as the sense
and the diodes draw on it, and ends at 1.13 V and 1.19 V. The switch is off
with the output at 0.77 V and 0.83 V, and the output then falls by about
0.03 V more, so the cut's timing, not the diodes, still sets most of the
0.05 V between the two loads.

At 10 MHz the cut leaves the low output floating, and it rises again. A copy
of hold_3's deck at tt, 10 MHz and 2 fF
(``build/study4_hold2/hold_3/0v4_tt_10mhz_2.00/run.sp``) shows the low
output at 0.703 V when the switch turns off. It rises by 28 mV in the next
1.4 ns and by 61 mV by the end of the evaluation, together with the tail.
The tail is joined to the low output through the conducting side of the
network, and it is charged from the high output through the side whose gate
sits at the low input level, the partly-on pair of a second-level gate that
the plan describes (DyCML cell kit for SG13G2, section Cascading). Any cut
that leaves the low output floating inherits this rise, and it is most of
the difference between the 100 MHz and 10 MHz columns above.

In a block built from a changed cell, the first level would be the changed
cell too, so its gates would give the cell under test their own swing. The
runner's ``-first candidate`` makes the first level the candidate as well.

::

    tclsh study/load_window.tcl -jobs 7 -first candidate -runs build/study4_own -only baseline,hold_1,hold_3,hold_4 -sweep -loads "1.75 2 2.5 3 4 5 5.6"

It made 128 runs in 337 s of wall time and 2003 s of user CPU time (plus
20 s of system time, as reported by GNU time). The baseline's figures are
those of the round's first run to the last digit, since its first level is
the same XOR either way.

==========  ==============  ==============  ==============  ==============  =====
Candidate   tt 100MHz       tt 10MHz        ss 100MHz       ss 10MHz        Ratio
==========  ==============  ==============  ==============  ==============  =====
hold_1      0.416 to 0.467  0.375 to 0.431  0.385 to 0.442  0.345 to 0.392  1.35
hold_3      0.455 to 0.478  0.409 to 0.437  0.424 to 0.456  0.360 to 0.384  1.33
hold_4      0.474 to 0.491  0.436 to 0.461  0.443 to 0.470  0.383 to 0.405  1.28
==========  ==============  ==============  ==============  ==============  =====

Every spread narrows a little. hold_4's 1.28 is the narrowest of the study,
but its swing is above the band at tt and 100 MHz at every load, and above it
at ss and 100 MHz up to 4 fF. hold_1 misses only at tt and 100 MHz at
1.75 fF and 2 fF, by up to 7 mV.

No candidate of this round holds a window. Each ratio above is a nominal
figure at 50 ps edges, before mismatch and the 20 ps and 200 ps edges, which
widened every spread of the second and third rounds. A window from 2 fF to
one B input plus 10 um of Metal2 needs the stop's level within the band at
both ends and both corners, and the delay of the sense, not its level, is
what these variants leave load-dependent.

Fifth round
-----------

The fifth round makes the held cut-off hold both settings. hold_5 to hold_7
lift the sense and the diodes from a wider capacitor and hold the lifted
node with an NMOS capacitor of 8 um by 0.6 um. At the 0.8 V setting an NMOS
on SEL holds the sense node low and another bypasses the tail limiter, and
C1b is left off at both settings, so that C1a alone shares the charge with
the output until they meet. hold_6 has wider diodes than hold_5 and hold_7
a wider lift capacitor. Every run of this round has the candidate as its
first level as well.

::

    tclsh study/load_window.tcl -jobs 7 -first candidate -runs build/study4_own5 -only hold_5 -sweep -loads "1.75 2 2.5 3 4 5 5.6"
    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/study4_own6 -only hold_6,hold_7 -sweep -loads "1.75 2 2.5 3 4 5 5.6"
    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/study5_edges -only hold_6,hold_7 -edges "20 50 200" -loads "1.75 2 2.5 3 4 5 5.6 6 6.5 7 7.5"

The first made 32 runs in 149 s of wall time and 660 s of user CPU time,
the second 80 runs in 251 s and 1452 s, and the third, the window search
with 20 ps, 50 ps and 200 ps edges, 396 runs in 1146 s and 6875 s (plus
7 s, 12 s and 60 s of system time, as reported by GNU time), each on a
machine that was running other simulations.

==========  ==============  ==============  ==============  ==============  =====
Candidate   tt 100MHz       tt 10MHz        ss 100MHz       ss 10MHz        Ratio
==========  ==============  ==============  ==============  ==============  =====
hold_5      0.453 to 0.466  0.413 to 0.436  0.431 to 0.446  0.363 to 0.383  1.28
hold_6      0.442 to 0.458  0.399 to 0.419  0.423 to 0.436  0.348 to 0.366  1.32
hold_7      0.441 to 0.455  0.400 to 0.422  0.420 to 0.433  0.351 to 0.371  1.30
==========  ==============  ==============  ==============  ==============  =====

The table gives the 0.4 V swing over 1.75 fF to 5.6 fF with 50 ps edges, as
in the fourth round. hold_5 is above the band at tt and 100 MHz up to 4 fF.
hold_6 and hold_7 hold both bands over the whole grid, so their nominal
window at 50 ps is 1.75 fF to 5.6 fF, one B input plus 10 um of Metal2.

With 20 ps, 50 ps and 200 ps edges the window search stepped on to 7.5 fF.
The 0.4 V setting stayed in band at every load for both, hold_7 from
0.342 V (ss, 10 MHz, 7.5 fF) to 0.455 V (tt, 100 MHz, 1.75 fF). The 0.8 V
setting ends each window. It falls to 0.675 V at ss, 100 MHz and 7 fF for
hold_7, and the edges move the swing by at most 4 mV anywhere. Its review
found that these 0.8 V figures at ss include a settling of the lifted node
from the start of each deck (finding W2 on the Design review page).

==========  ============  ================  ==========  ========  ========  ========
Candidate   Window, fF    Heavy end         Added, um2  E 0.4 V   E 0.8 V   t90 ss
==========  ============  ================  ==========  ========  ========  ========
hold_6      1.75 to 6.0   1 B + 14 um       20.40       47.22     32.85     2.042
hold_7      1.75 to 6.5   1 B + 19 um       20.47       48.80     33.33     2.076
==========  ============  ================  ==========  ========  ========  ========

The window is nominal, over the three edges, at tt and ss and both rates,
with no mismatch. The added area does not take off C1b, its switch and its
reset, which the change leaves unused. By the same estimate they take
2.3 um2, so hold_7 would add about 18 um2, a quarter of the cell. Its
energy per cycle at the 0.4 V setting is 2.4 times the unchanged XOR's
20.3 fJ. The four data pairs of the energy run of hold_7 at tt, 100 MHz and
2 fF draw 48.76 fJ to 48.83 fJ, a spread of 0.14%, against 0.20% for the
unchanged XOR's run (both read from the runs' ``energy_0v4.txt`` by
``benches/dycml_figures.tcl energy_0v4``).

Mismatch
~~~~~~~~

hold_7 then ran with 10 mismatch samples at tt and at ss, drawn as in the
second round, with the three edges for its nominal cases.

::

    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/study5_samples -only hold_7 -edges "20 50 200" -samples 10 -sample_corners "tt ss" -sample_edges 50 -loads "1.75 2 5.6"

It made 104 runs in 311 s of wall time and 1706 s of user CPU time (plus
15 s of system time, as reported by GNU time). The search stopped at the
2 fF anchor, so the samples ran at 2 fF only.

=========  ==========  ===============  ===============  ============
Setting    Corner      100 MHz, V       10 MHz, V        Samples out
=========  ==========  ===============  ===============  ============
0.4 V      tt          0.442 to 0.470   0.396 to 0.442   3 of 20
0.4 V      ss          0.420 to 0.448   0.341 to 0.390   0 of 20
0.8 V      tt          0.903 to 0.910   0.899 to 0.905   0 of 20
0.8 V      ss          0.750 to 0.801   0.742 to 0.798   0 of 20
=========  ==========  ===============  ===============  ============

Three samples rise above the band at tt and 100 MHz, up to 0.470 V, and at
ss and 10 MHz the lowest sample is 1 mV above it. The samples spread the
0.4 V swing by 28 mV at tt and 100 MHz and by 49 mV at ss and 10 MHz,
against a nominal spread of 0.342 V to 0.455 V that leaves 2 mV to 5 mV at
each end of the band. So hold_7 holds no window under mismatch, although
its nominal window with the three edges reaches one B input plus 19 um of
Metal2.

The chosen change
~~~~~~~~~~~~~~~~~

hold_7 is the change to take forward. hold_6 and hold_7 are the only
candidates of the five rounds whose window reaches one B input plus 10 um of
Metal2, at both settings, both corners, both rates and the three edges, with
the first level built from the same cell. hold_7 reaches 0.5 fF further for
0.07 um2 and 1.6 fJ more. Its window is nominal, and it is not drawn yet.
Before it is drawn, its level has to move into the middle of the band, and
its spread under mismatch at ss and 10 MHz has to shrink. Its cost, about 18
um2 and 2.4 times the energy per cycle, is far above what the window needs,
which is listed as a miss. Its review is on the Design review page, and its
findings W1 to W9 keep it from being drawn as it is.


Sixth round
-----------

The sixth round works on the findings of hold_7's review (W1 to W7 on the
Design review page) and on the plan's findings R19 to R23. It splits hold_7's
energy and area by part, tries stops with the fixes that the review asks
for, searches the window with 30 mismatch samples at its ends, and loads the
heavy end with a real B input of the candidate. Every run of this round has
the candidate as its first level as well (``-first candidate``).

New runner options
~~~~~~~~~~~~~~~~~~

==========================  ======================================================
Option                      What it does
==========================  ======================================================
``-sample_at ends``         Searches the window on the nominal cases alone, then
                            runs the samples at its two ends at both settings.
                            An end with a sample case out of band moves one load
                            inward and is sampled again. Every sample case of an
                            end runs before the end is judged.
``-heavy 1B+10um``          Adds a heavy end of gate inputs and Metal2 wire, run
                            with the same nominal and sample cases as the ends.
                            The loading gates are copies of the candidate, their
                            other input pair held at VDD and at VDD less the
                            setting's swing. At 100 MHz they are clocked on the
                            candidate's own rail, at 10 MHz on the next level's
                            rail, 2.5 ns later. Wire counts 0.093 fF per um on
                            each of X and X_N.
``-split``                  Meters the supply of each part of the candidate at
                            tt and 2 fF, at both settings and both rates.
``-charge_samples 30``      Runs the energy at tt, 100 MHz and 2 fF over 30
                            samples at both settings and states the spread of
                            the supply charge over the four data pairs.
``-sel_switch``             Changes SEL while both levels are clocked, at tt and
                            ss, 100 MHz and 2 fF. SEL goes high before the fifth
                            clock period and low again before the ninth, and
                            every evaluation is judged against the band of the
                            setting it ran at.
``remove`` (an edit)        Takes the devices of a role out of the netlist, and
                            the extracted capacitors of any node left without a
                            device.
==========================  ======================================================

The split moves the supply terminals of each part's devices onto a node of
their own, fed from VDD through a zero-volt source, and integrates that
source's current. The lift capacitor is metered at its gate, counting only
the charge that flows in on each rising clock edge, which the clock's supply
provides. The sense devices and the diodes are metered where they draw from
the lifted node, so their charge is a part of the refill. The rest of the
supply, less the parts metered on VDD, is given as other. It stays within
0.07 fJ of zero in every split of this round, which checks the meters
against the candidate's own charge meter.

Energy and area of hold_7 by part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

::

    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/study6_split -only baseline,hold_7 -loads 2 -split

It made 24 runs in 78 s of wall time and 250 s of user CPU time (plus 3 s
of system time, as reported by GNU time). The energy is per cycle, in fJ, at
tt and 2 fF.

=======================================  ==========  =========  ==========  =========
Part                                     0.4 V,      0.4 V,     0.8 V,      0.8 V,
                                         100 MHz     10 MHz     100 MHz     10 MHz
=======================================  ==========  =========  ==========  =========
Clock inverters, less the lift           16.65       16.63      16.65       16.65
Lift capacitor                           12.21       12.21      5.63        5.55
Refill of the lifted node                12.01       12.30      0.00        0.00
of which the sense draws                 8.74        8.74       0.02        0.25
of which the diodes draw                 3.27        3.56       0.01        0.11
Precharge of the cut switch's gate       3.05        3.06       0.00        0.00
Output restore                           4.89        4.80       11.08       11.12
Other                                    -0.01       -0.04      -0.03       -0.06
Total                                    48.80       48.96      33.33       33.25
Unchanged XOR, total                     20.31       20.37      27.59       27.62
Unchanged XOR, clock inverters           16.08       16.04      17.45       17.43
Unchanged XOR, output restore            4.23        4.33       10.18       10.26
=======================================  ==========  =========  ==========  =========

The lift capacitor and the refill take 24.2 fJ of hold_7's 48.8 fJ at the
0.4 V setting, as the review found (12.2 fJ and 12.0 fJ). Most of the refill
is drawn by the sense, which charges the sense node and the gates on it to
the lifted level in every cycle. At the 0.8 V setting the clock still lifts
the node, which SEL no longer refills, and the sense draws more than ten times
as much at 10 MHz as at 100 MHz (R19), although both are small beside the
total.

The added area is taken as in the earlier rounds, gate area plus 0.68 um of
contacted diffusion for each um of width, in um2.

=============================================================  ==========
Part                                                           Added, um2
=============================================================  ==========
Lifted node: lift capacitor, hold capacitor, refill devices    12.89
of which the hold capacitor of 8 um by 0.6 um                  10.24
Sense devices, sense reset and hold                            1.86
Diodes and their source switch                                 1.94
Cut switch, its precharge and discharge                        1.30
Tail limiter and its bypass                                    0.81
C1a, from 0.39 um by 0.13 um to 1.5 um by 1 um                 2.20
Q1, from 1 um to 0.5 um wide                                   -0.54
Total                                                          20.47
=============================================================  ==========

hold_7 leaves C1b, its switch and its reset in place, about 2.3 um2 more.
The hold capacitor alone is about the plan's whole aim of 10 um2.

New candidates
~~~~~~~~~~~~~~

==========  ==================================================================
Family      Change
==========  ==================================================================
sink        hold_7 with the diodes left on after the cut and an off NMOS
            across the cut switch, so that the tail sinks a little more than
            the network leaks and the diodes set the level.
trim        A stop without diodes on the SEL fixes below, with a smaller
            lifted node in trim_1 and trim_2, as R23 asks to try first.
keep        The held cut-off on the SEL fixes, with sense PMOS of 4 um or
            2 um by 0.26 um and diodes of four times hold_7's area (W1), and
            an NMOS that pulls the diodes' source to VSS once the sense
            trips (W5).
hold_8-10   hold_7's sense and diodes on the SEL fixes, with the diodes'
            source pulled down fast after the trip, C1b removed, and a wider
            lift capacitor.
hold_11-19  hold_7 with the diodes' source pulled down after the trip, by a
            pull-down from 1 um to 12 um long, and lift capacitors from
            1.7 um to 3 um wide. It has no SEL fixes.
hold_20-22  hold_16 with diodes of 0.26 um length, and with twice their
            width as well (four times the area).
hold_23-26  hold_16's slow pull-down of 6 um on the SEL fixes, with C1b
            removed and lift capacitors from 2.6 um to 3.4 um wide.
hold_27-30  hold_26 with the diodes' source pulled into the tail instead of
            VSS.
hold_31-34  hold_26 with the diodes' source pulled down to a floor one NMOS
            threshold above VSS (hold_31), through a long series NMOS
            (hold_32), or by a delayed copy of the sense node (hold_33 and
            hold_34).
hold_35-37  hold_26 with a PMOS, gate on the cut node, that pulls the sense
            node fully up once the cut falls.
==========  ==================================================================

The SEL fixes drive the lift capacitor and the refill from a lift clock,
NOR(clk_n, SEL), which follows clk_i at the 0.4 V setting and stays low at
the 0.8 V setting, so that the lifted node then sits at VDD and draws no
lift charge. The sense sources and the diodes' switch sit on a stop supply,
which follows the lifted node through a PMOS on SEL and is held at VSS at
the 0.8 V setting, so that no sense or diode current flows there. The sense
node is held low and the tail limiter is bypassed at the 0.8 V setting, as
in hold_7. The sizes are in ``study/candidates.tcl``.

Screening
~~~~~~~~~

Every candidate ran nominally at 2 fF and 5.6 fF with ``-sweep``, and its
0.8 V setting at 2 fF and at the ends of any window. The table below takes
the 50 ps cases of each run.

::

    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/explore/r1 -only keep_1,trim_1 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/explore/r2 -only keep_2,keep_3,trim_2,trim_3 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/explore/r3 -only keep_4,keep_5,trim_4,trim_5 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/explore/r4 -only keep_6,keep_7,keep_8 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_sink -only hold_7,sink_1,sink_2 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/s6_hold8 -only hold_8,hold_9,hold_10 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_hold11 -only hold_11 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_hold12 -only hold_12,hold_13,hold_14 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_hold15 -only hold_15,hold_16,hold_17,hold_18,hold_19 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_hold20 -only hold_20,hold_21,hold_22 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_hold23 -only hold_23,hold_24,hold_25 -sweep -loads "2 5.6" -sel_switch
    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/s6_hold26 -only hold_26 -sweep -loads "2 5.6" -edges "20 50 200"
    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/s6_hold27 -only hold_27,hold_28,hold_29,hold_30 -sweep -loads "2 5.6"
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/tune/r7 -only hold_31,hold_32,hold_33,hold_34 -sweep -loads "2 5.6" -sel_switch
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/s6_hold35 -only hold_35,hold_36,hold_37 -sweep -loads "2 5.6" -split -sel_switch

The runs took the times below, as reported by GNU time, on a machine that
was running other simulations. The runs under ``build/explore`` and
``build/tune`` were made in a second checkout of the project with the same
runner and netlist, and the CPU time of the first four was not recorded.

=====================  ======  ==========  ===========
Run folder             Runs    Wall, s     User CPU, s
=====================  ======  ==========  ===========
build/explore/r1       24      74          not recorded
build/explore/r2       48      191         not recorded
build/explore/r3       48      178         not recorded
build/explore/r4       36      130         not recorded
build/s6_sink          40      228         538
build/s6_hold8         36      62          361
build/s6_hold11        12      58          158
build/s6_hold12        36      170         424
build/s6_hold15        80      347         887
build/s6_hold20        40      156         375
build/s6_hold23        50      239         583
build/s6_hold26        48      77          485
build/s6_hold27        48      74          511
build/tune/r7          64      281         1022
build/s6_hold35        54      258         870
=====================  ======  ==========  ===========

The table gives the lowest and highest 0.4 V swing in volts over 2 fF and
5.6 fF at each corner and rate, and the ratio of the highest swing to the
lowest. The band's ratio is 1.35.

==========  ==============  ==============  ==============  ==============  =====
Candidate   tt 100MHz       tt 10MHz        ss 100MHz       ss 10MHz        Ratio
==========  ==============  ==============  ==============  ==============  =====
hold_7      0.441 to 0.455  0.400 to 0.421  0.420 to 0.432  0.351 to 0.370  1.30
sink_1      0.403 to 0.411  0.262 to 0.277  0.411 to 0.415  0.233 to 0.251  1.78
sink_2      0.406 to 0.415  0.266 to 0.281  0.413 to 0.417  0.238 to 0.255  1.75
keep_1      0.494 to 0.543  0.497 to 0.531  0.361 to 0.420  0.417 to 0.449  1.50
keep_2      0.473 to 0.507  0.484 to 0.518  0.345 to 0.400  0.411 to 0.441  1.50
keep_3      0.508 to 0.537  0.474 to 0.509  0.368 to 0.443  0.403 to 0.433  1.46
keep_4      0.464 to 0.498  0.450 to 0.492  0.372 to 0.421  0.386 to 0.426  1.34
keep_5      0.480 to 0.518  0.473 to 0.516  0.382 to 0.438  0.407 to 0.447  1.36
keep_6      0.446 to 0.479  0.420 to 0.465  0.359 to 0.415  0.361 to 0.403  1.33
keep_7      0.431 to 0.467  0.404 to 0.446  0.340 to 0.388  0.347 to 0.385  1.37
keep_8      0.477 to 0.513  0.464 to 0.509  0.391 to 0.443  0.399 to 0.442  1.31
trim_1      0.528 to 0.572  0.512 to 0.568  0.479 to 0.531  0.448 to 0.501  1.28
trim_2      0.531 to 0.561  0.496 to 0.543  0.475 to 0.540  0.448 to 0.491  1.25
trim_3      0.507 to 0.508  0.454 to 0.486  0.476 to 0.520  0.405 to 0.437  1.28
trim_4      0.478 to 0.482  0.418 to 0.459  0.472 to 0.488  0.376 to 0.415  1.30
trim_5      0.471 to 0.472  0.396 to 0.434  0.457 to 0.486  0.356 to 0.392  1.37
hold_8      0.522 to 0.565  0.516 to 0.560  0.442 to 0.490  0.456 to 0.494  1.28
hold_9      0.496 to 0.540  0.491 to 0.535  0.419 to 0.467  0.434 to 0.473  1.29
hold_10     0.468 to 0.513  0.462 to 0.507  0.388 to 0.441  0.408 to 0.449  1.32
hold_11     0.505 to 0.547  0.502 to 0.542  0.425 to 0.471  0.447 to 0.484  1.29
hold_12     0.473 to 0.507  0.481 to 0.512  0.421 to 0.451  0.426 to 0.456  1.22
hold_13     0.457 to 0.467  0.471 to 0.489  0.418 to 0.463  0.415 to 0.435  1.18
hold_14     0.480 to 0.486  0.453 to 0.470  0.417 to 0.469  0.379 to 0.398  1.28
hold_15     0.423 to 0.430  0.442 to 0.459  0.395 to 0.432  0.388 to 0.408  1.18
hold_16     0.396 to 0.402  0.420 to 0.439  0.377 to 0.408  0.367 to 0.388  1.20
hold_17     0.369 to 0.376  0.399 to 0.421  0.359 to 0.383  0.345 to 0.370  1.22
hold_18     0.399 to 0.429  0.421 to 0.451  0.380 to 0.399  0.375 to 0.401  1.20
hold_19     0.402 to 0.408  0.406 to 0.428  0.375 to 0.421  0.343 to 0.367  1.25
hold_20     0.409 to 0.435  0.429 to 0.458  0.371 to 0.412  0.351 to 0.381  1.30
hold_21     0.369 to 0.378  0.394 to 0.427  0.314 to 0.353  0.247 to 0.251  1.73
hold_22     0.399 to 0.408  0.418 to 0.447  0.333 to 0.373  0.273 to 0.279  1.64
hold_23     0.414 to 0.422  0.429 to 0.447  0.399 to 0.429  0.375 to 0.396  1.19
hold_24     0.389 to 0.397  0.409 to 0.427  0.383 to 0.406  0.355 to 0.377  1.20
hold_25     0.365 to 0.375  0.390 to 0.409  0.366 to 0.382  0.333 to 0.359  1.23
hold_26     0.401 to 0.409  0.419 to 0.437  0.391 to 0.417  0.365 to 0.386  1.20
hold_27     0.390 to 0.410  0.320 to 0.324  0.373 to 0.387  0.280 to 0.283  1.46
hold_28     0.390 to 0.410  0.332 to 0.342  0.371 to 0.385  0.293 to 0.303  1.40
hold_29     0.424 to 0.436  0.345 to 0.357  0.409 to 0.420  0.304 to 0.312  1.43
hold_30     0.353 to 0.384  0.296 to 0.301  0.335 to 0.353  0.256 to 0.263  1.50
hold_31     0.382 to 0.399  0.369 to 0.397  0.387 to 0.397  0.321 to 0.345  1.24
hold_32     0.398 to 0.409  0.387 to 0.404  0.399 to 0.427  0.329 to 0.350  1.30
hold_33     0.412 to 0.447  0.409 to 0.444  0.370 to 0.382  0.362 to 0.393  1.23
hold_34     0.390 to 0.423  0.396 to 0.432  0.375 to 0.390  0.349 to 0.379  1.24
hold_35     0.431 to 0.454  0.440 to 0.466  0.388 to 0.419  0.391 to 0.416  1.20
hold_36     0.432 to 0.456  0.442 to 0.468  0.387 to 0.433  0.395 to 0.420  1.21
hold_37     0.446 to 0.466  0.456 to 0.479  0.403 to 0.444  0.406 to 0.429  1.19
==========  ==============  ==============  ==============  ==============  =====

* Diodes left on after the cut (sink) pull the low output up to their own
  level over a long evaluation, so the swing at 10 MHz falls to 0.23 V to
  0.28 V.
* Four times hold_7's sense area (keep) loads X and slows the fall at ss
  and 100 MHz with a heavy load, and the spread widens to 1.31 to 1.50. The
  keep candidates take 68 fJ to 98 fJ at the 0.4 V setting and add 27 um2
  to 34 um2.
* Without diodes (trim) the level sits above the band at tt, 0.47 V to
  0.57 V at 100 MHz. The smaller lifted nodes of trim_1 and trim_2 sag under
  the sense's draw, so the sense trips late.
* In hold_7 the diodes' source floats after the trip and hands its charge to
  the low output, which lifts it back after the cut. At 100 MHz this
  lift-back offsets most of the overshoot's load dependence, and over a long
  evaluation it goes on and lowers the 10 MHz swing. A fast pull-down of the
  source (hold_8 to hold_11) makes the swing nearly independent of the rate,
  but without the lift-back the level rises by about 90 mV (hold_11 against
  hold_7) and moves by about 45 mV between 2 fF and 5.6 fF.
* A slow pull-down, 3 um to 6 um long, leaves time for the lift-back, and a
  wider lift capacitor brings the level back into the band. hold_16 spans
  0.367 V to 0.439 V, a ratio of 1.20. The rest of its spread is the rate at
  each corner. A copy of hold_26's deck at tt, 10 MHz and 2 fF
  (``build/s6_hold26/hold_26/0v4_tt_10mhz_2.00/run.sp``) with its inner
  nodes written out shows the diodes' source falling from 1.18 V to 0.37 V between 2.6 ns and 5 ns after
  the clock edge, after the 100 MHz read, which couples into the low output
  and lowers it by 50 mV. At ss the source falls later, between 5 ns and
  10 ns, while the lift-back is still under way at the read.
* Longer diodes (hold_20) widen the spread, and diodes of four times hold_7's
  area (hold_21 and hold_22) slow the fall at ss and put ss at 10 MHz far
  below the band.
* The SEL fixes keep hold_16's spread (hold_23 to hold_26, ratios 1.19 to
  1.23). hold_26 spans 0.365 V to 0.437 V. The SEL fixes cost 7.8 fJ at
  the 0.4 V setting and save 6.1 fJ at the 0.8 V setting (hold_23 against
  hold_16, both with a lift capacitor 2.6 um wide).
* A pull-down into the tail (hold_27 to hold_30) opens a leak from the high
  output through its diode, and the 10 MHz swing falls 60 mV to 90 mV below
  the 100 MHz swing.
* A delayed pull-down (hold_33 and hold_34) makes the two rates agree within
  3 mV to 26 mV, but the load dependence and the gap between tt and ss
  remain, and each takes 12 fJ more than hold_26. A trace of hold_31 puts the
  lowest point of the low output 0.434 V below VDD at tt and 0.392 V below it
  at ss, before any pull-down acts, so the corner gap starts at the trip.

The next table gives every candidate's nominal window on the grid of 2 fF
and 5.6 fF, its added area in um2, its energy per cycle in fJ at tt,
100 MHz and 2 fF, and its 90% evaluation time at ss in ns, from each run's
summary. The energy split at both rates and the charge spread over 30
samples were run for the best candidate of each family only (section Cost
of the candidates).

==========  ============  ==========  ========  ========  ========
Candidate   Window, fF    Added, um2  E 0.4 V   E 0.8 V   t90 ss
==========  ============  ==========  ========  ========  ========
sink_1      none          20.72       45.99     33.39     1.202
sink_2      none          21.28       46.45     33.51     1.059
keep_1      none          26.78       68.33     31.48     1.899
keep_2      none          31.41       73.05     32.69     1.956
keep_3      none          29.50       72.34     32.33     2.030
keep_4      none          32.52       88.52     32.29     1.933
keep_5      none          31.93       84.24     32.29     2.020
keep_6      none          33.64       97.56     32.12     1.749
keep_7      none          33.70       96.89     32.29     1.778
keep_8      none          32.46       89.16     32.12     1.790
trim_1      none          14.71       51.13     30.47     1.692
trim_2      none          17.43       53.89     31.37     1.981
trim_3      none          25.94       63.39     31.37     1.748
trim_4      none          27.32       75.22     31.05     1.268
trim_5      none          27.40       74.05     31.21     1.410
hold_8      none          20.95       64.16     29.10     1.811
hold_9      none          21.54       68.04     29.10     1.810
hold_10     none          22.25       72.74     29.10     1.778
hold_11     none          20.73       57.21     32.56     1.864
hold_12     none          21.02       56.98     32.60     1.632
hold_13     none          21.48       53.88     32.75     1.768
hold_14     none          22.38       55.75     32.90     1.825
hold_15     2.00 to 5.60  22.07       57.27     34.10     2.020
hold_16     2.00 to 5.60  22.54       59.85     35.18     2.039
hold_17     2.00 to 5.60  23.01       62.40     36.25     2.060
hold_18     2.00 to 5.60  22.24       60.87     35.05     2.062
hold_19     2.00 to 5.60  22.99       60.58     35.32     2.018
hold_20     2.00 to 5.60  22.72       61.93     34.62     2.064
hold_21     none          24.03       58.14     35.29     1.833
hold_22     none          23.56       55.61     34.27     1.809
hold_23     2.00 to 5.60  22.76       67.64     29.10     1.993
hold_24     2.00 to 5.60  23.23       70.33     29.10     2.006
hold_25     2.00 to 2.00  23.70       72.99     29.10     1.415
hold_26     2.00 to 5.60  23.00       68.99     29.10     2.001
hold_27     none          22.25       63.75     29.16     1.206
hold_28     none          22.12       63.45     29.16     1.194
hold_29     none          21.54       59.82     29.16     1.303
hold_30     none          22.95       67.47     29.16     1.112
hold_31     2.00 to 2.00  23.12       65.67     29.10     1.275
hold_32     2.00 to 2.00  24.00       68.95     29.13     1.562
hold_33     2.00 to 5.60  23.01       80.89     29.10     1.781
hold_34     2.00 to 5.60  23.46       80.49     29.10     1.768
hold_35     none          23.24       86.41     29.11     1.493
hold_36     none          23.81       92.63     29.12     1.797
hold_37     none          22.77       82.43     29.11     1.658
==========  ============  ==========  ========  ========  ========

hold_26's nominal figures hold with 20 ps and 200 ps edges too, within 3 mV
(run ``build/s6_hold26``). At the 0.8 V setting hold_23 to hold_26 give
0.80 V to 0.91 V at 2 fF and 0.74 V to 0.83 V at 5.6 fF.

Mismatch at the window's ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

hold_16 and hold_26 hold the band nominally at 2 fF and 5.6 fF at every
corner and rate, and hold_26 also with the three edges and at its heavy end
of one B input of its own kind plus 10 um of Metal2. Both ran the window
search with 30 samples at tt and at ss on both ends, at both settings and
both rates.

::

    tclsh study/load_window.tcl -jobs 8 -first candidate -runs build/study6_hold16 -only hold_16 -edges "20 50 200" -samples 30 -sample_corners "tt ss" -sample_edges 50 -sample_at ends -loads "2 3.5 5.6" -heavy 1B+10um -split -charge_samples 30 -sel_switch
    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/study6_hold26 -only hold_26 -edges "20 50 200" -samples 30 -sample_corners "tt ss" -sample_edges 50 -sample_at ends -loads "2 3.5 5.6" -heavy 1B+10um -split -charge_samples 30 -sel_switch

The run of hold_16 was stopped, and its time not recorded, once the samples
of both ends had run at the 0.4 V setting and at 2 fF at the 0.8 V setting.
53 of its 132 cases at 5.6 fF and 0.8 V were not run, and its heavy end of
gate inputs, split and SEL change come from the cost run below, without
samples. Its figures were
read from its run folders with the runner's own procedures. The run of hold_26 made 810 runs in 3218 s
of wall time and 11268 s of user CPU time (plus 95 s of system time, as
reported by GNU time), four runs at once on a machine that was running
other simulations. The samples ran with 50 ps edges, 120 sample cases at
each point and setting.

The table gives the lowest and highest swing over the nominal cases and
over the samples, and the number of the 120 sample cases with a swing out
of band.

==========  =========  =======  ===============  ===============  ===========
Candidate   Load       Setting  Nominal, V       Samples, V       Samples out
==========  =========  =======  ===============  ===============  ===========
hold_16     2 fF       0.4 V    0.386 to 0.439   0.352 to 0.467   2
hold_16     5.6 fF     0.4 V    0.366 to 0.422   0.329 to 0.439   6
hold_16     2 fF       0.8 V    0.753 to 0.907   0.742 to 0.909   0
hold_26     2 fF       0.4 V    0.385 to 0.437   0.349 to 0.471   3
hold_26     5.6 fF     0.4 V    0.365 to 0.420   0.324 to 0.444   6
hold_26     1B+10um    0.4 V    0.343 to 0.423   0.325 to 0.450   21
hold_26     2 fF       0.8 V    0.800 to 0.906   0.798 to 0.909   0
hold_26     5.6 fF     0.8 V    0.737 to 0.833   0.734 to 0.836   0
hold_26     1B+10um    0.8 V    0.760 to 0.863   0.759 to 0.866   0
==========  =========  =======  ===============  ===============  ===========

* The samples rise above the band at tt and 10 MHz at 2 fF, up to 0.471 V,
  and fall below it at ss and 10 MHz at 5.6 fF, down to 0.324 V. The samples
  spread each case by 31 mV to 71 mV, against 28 mV to 49 mV over hold_7's
  10 samples in the fifth round.
* One real B input plus 10 um of Metal2 loads hold_26 harder than 5.6 fF.
  Its nominal swing at ss and 100 MHz is 0.343 V there, against 0.389 V at
  5.6 fF, and 21 sample cases fall below the band, all of them at ss and
  most at 100 MHz.
* The 0.8 V setting holds every sample case that ran, at every point.

With the first sample out at 2 fF, which the window must contain, neither
candidate holds a window under the samples.

Cost of the candidates
~~~~~~~~~~~~~~~~~~~~~~

The table compares the best candidate of each family with hold_7 and the
unchanged XOR. The energy is at tt and 2 fF, its spread over the four data
pairs at tt, 100 MHz and 2 fF, as the mean and the worst of the 30 samples.

::

    tclsh study/load_window.tcl -jobs 4 -first candidate -runs build/study6_cost -only baseline,hold_7,keep_6,trim_4,hold_10,hold_16 -loads 2 -split -charge_samples 30 -sel_switch -heavy 1B+10um

It made 492 runs in 1689 s of wall time and 5716 s of user CPU time (plus
54 s of system time, as reported by GNU time). hold_26's figures come from
its own run above.

==========  ================  ==========  ==========  ==========  =======  ==============  ==============
Candidate   Nominal window    Under the   Added, um2  E 0.4 V,    t90 ss,  Spread 0.4 V,   Spread 0.8 V,
                              samples                 100/10 MHz  ns       mean/worst, %   mean/worst, %
==========  ================  ==========  ==========  ==========  =======  ==============  ==============
baseline    2.00 fF alone     none        0.00        20.3/20.4   2.046    0.22/0.40       0.70/1.29
hold_7      1.75 to 6.5 fF    none        20.47       48.8/49.0   1.995    0.47/1.40       0.67/1.11
keep_6      none              not run     33.64       97.6/97.5   1.749    0.12/0.22       0.70/1.30
trim_4      none              not run     27.33       75.2/75.2   1.268    0.18/0.42       0.72/1.18
hold_10     none              not run     22.25       72.7/72.8   1.778    0.47/1.28       0.76/1.25
hold_16     2.00 to 5.6 fF    none        22.54       59.9/77.6   2.039    1.93/5.82       0.67/1.40
hold_26     2 fF to 1B+10um   none        23.00       69.0/87.6   2.001    1.93/5.59       0.76/1.25
==========  ================  ==========  ==========  ==========  =======  ==============  ==============

The nominal windows are those of each candidate's own search, hold_7's from
the fifth round with three edges and hold_26's with three edges and its
heavy end of gate inputs. The baseline's and hold_7's samples are those of
the second and fifth rounds, 10 at each corner. t90 is the slowest 90%
evaluation time at ss and 100 MHz over the nominal window, or at 2 fF where
there is none. At the 0.8 V setting every candidate on the SEL fixes draws
29.1 fJ to 32.2 fJ at both rates, hold_7 33.3 fJ and hold_16 35.2 fJ, against
27.6 fJ for the unchanged XOR.

The energy per cycle by part at the 0.4 V setting, in fJ, at 100 MHz and
then at 10 MHz:

==========  ==========  ==========  ==========  ==============  ==============  ==========  ==========
Candidate   Total       Clock, less Lift        Refill          of which sense  Cut switch  Output
                        the lift    capacitor                   and diodes                  restore
==========  ==========  ==========  ==========  ==============  ==============  ==========  ==========
baseline    20.3/20.4   16.1/16.0   none        none            none            none        4.2/4.3
hold_7      48.8/49.0   16.7/16.6   12.2/12.2   12.0/12.3       8.7+3.3/8.7+3.6 3.1/3.1     4.9/4.8
keep_6      97.6/97.5   23.7/23.7   28.9/28.9   30.3/30.3       18.8+11.5/      6.1/6.0     8.6/8.7
                                                                18.7+11.5
trim_4      75.2/75.2   23.7/23.7   21.7/21.7   15.6/15.6       15.6/15.6       5.1/5.1     9.1/9.2
hold_10     72.7/72.8   23.1/23.1   20.3/20.3   20.3/20.3       12.1+8.2/       3.6/3.5     5.5/5.6
                                                                12.1+8.2
hold_16     59.9/77.6   16.5/16.6   18.6/19.0   17.6/34.8       10.8+6.8/       3.0/3.0     4.2/4.3
                                                                17.3+17.6
hold_26     69.0/87.6   23.0/23.1   20.3/20.8   18.2/35.7       11.1+7.1/       3.1/3.7     4.4/4.5
                                                                19.7+16.0
==========  ==========  ==========  ==========  ==============  ==============  ==========  ==========

The added area by part, in um2:

==========  ======  ======  ======  ==========  ========  =====  =====  =====  =====
Candidate   Lifted  Sense   Diodes  Cut switch  Limiter   C1a    Q1     C1b    Total
            node
==========  ======  ======  ======  ==========  ========  =====  =====  =====  =====
hold_7      12.89   1.86    1.94    1.30        0.81      2.20   -0.54  0.00   20.47
keep_6      18.16   6.72    5.19    1.30        0.60      2.20   -0.54  0.00   33.63
trim_4      16.98   6.72    0.00    1.30        0.66      2.20   -0.54  0.00   27.32
hold_10     16.74   1.86    2.20    1.30        0.81      2.20   -0.54  -2.33  22.24
hold_16     13.96   1.86    2.95    1.30        0.81      2.20   -0.54  0.00   22.54
hold_26     16.74   1.86    2.95    1.30        0.81      2.20   -0.54  -2.33  23.00
==========  ======  ======  ======  ==========  ========  =====  =====  =====  =====

The lifted node of the candidates on the SEL fixes counts the lift clock as
well. Their clock, less the lift, lies 6 fJ to 7 fJ above hold_7's, which
the lift clock's own switching would account for. The split does not meter
the lift clock apart.

* Every candidate misses both of the plan's aims for the stop, 30 fJ at the
  0.4 V setting and 10 um2 of added area. The hold capacitor of 8 um by
  0.6 um is 10.2 um2 in each.
* The slow pull-down of hold_16 and hold_26 leaves the sense node between
  the rails during a long evaluation, so the diodes' switch and the
  pull-down both conduct and drain the lifted node. Their energy at the
  0.4 V setting is 18 fJ to 19 fJ higher at 10 MHz than at 100 MHz. At
  100 MHz their supply charge depends on the data by 1.9% on average and by
  up to 5.8%, nine and fourteen times the unchanged XOR's in percent. A PMOS
  that pulls the sense node fully up once the cut falls (hold_35 to
  hold_37, run ``build/s6_hold35``) removes most of the rate dependence but
  draws 82 fJ to 93 fJ and raises the level to 0.39 V to 0.48 V.
* At the 0.4 V setting keep_6's supply charge depends on the data less than
  the unchanged XOR's, and trim_4's about as much, but neither holds even
  2 fF in band.
* At the 0.8 V setting the SEL fixes work. The candidates on them draw no
  lift, sense or diode charge there (at most 0.75 fJ, which the clock
  couples onto the idle lift clock), and a SEL change takes effect in the
  next evaluation: 0.903 V at tt and 0.808 V at ss for hold_26, every one of
  its eleven evaluations in band at each corner. hold_7 and hold_16, which
  lack the fixes, give 0.660 V and 0.645 V in the first 0.8 V evaluation at
  ss and settle over four.

The chosen stop
~~~~~~~~~~~~~~~

No candidate of the sixth round holds a window under the samples. The
window must contain 2 fF, and 2 fF itself fails, so under the samples each
candidate holds no load, no A input, no B input and no wire. Each falls
short of one B input plus 10 um of Metal2, 4.67 fF and 0.93 fF or 5.60 fF
in all, by the whole of it.

hold_26 comes nearest and is the one taken forward. Its 2 fF anchor fails
3 of 120 sample cases, by at most 11 mV (0.471 V at tt and 10 MHz), and it
holds the band nominally from 2 fF to one B input of its own kind plus
10 um of Metal2 with gate inputs, at both settings, tt and ss, 10 and
100 MHz and 20 ps to 200 ps edges. hold_16 fails fewer cases at 2 fF (2 of
120), but it lacks the SEL fixes, and its first 0.8 V evaluation after a
SEL change leaves the band. Under the samples hold_26 leaves the band by up
to 16 mV at 5.6 fF (0.324 V at ss) and in 21 of 120 cases at its heavy end
of gate inputs.

Review
~~~~~~

One review of hold_26 against the requirements and the plan found that it
must not be drawn as it is. Its findings, Y1 to Y10, are on the Design
review page. The most serious are these.

* The swing does not move in one direction with the evaluation time. At ss
  it dips between the 100 MHz and the 10 MHz reads, to 0.342 V at 5.6 fF and
  50 MHz and to 0.319 V at one B input plus 10 um, below the band without
  mismatch (Y1).
* At ss and 100 MHz the read falls before the cut, so the figure follows
  the bench's fixed delay between levels, and the 90% evaluation time
  measured to the stop's own level is 2.20 ns to 2.25 ns, at or past the
  limit of 2.2 ns (Y2).
* The supply charge shows the output bit, 33 times the unchanged XOR's
  difference at 100 MHz and 135 times at 10 MHz (Y3).

hold_7 moves with the rate in one direction, costs about 20 fJ less and
leaks less, but it fails the samples too. The redraw therefore waits for
the plan. A next round has to read the swing at every evaluation time
between the two rates, time the diodes' pull-down so that the swing moves
one way with it, and compare hold_23 and hold_7 with the SEL fixes on that
bench. The misses are listed in ``signoff/pending`` under
``release:rating:fanout_load`` and ``release:stop:``.
