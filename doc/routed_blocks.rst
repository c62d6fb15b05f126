Routed blocks
=============

A cell of the kit counts only when it routes in a real block, and a DyCML
gate only when the nets that the router gives it stay inside its load
window. The first routed block, ``dycml_block``, clocks a row of eight
dycml_xor2_1 blocks from one clkbuf_dyc_4 and chains the gates, so that
both kinds of XOR input are driven by a gate. All eight gates share one
clock rail, against the clock-delay rule, so the block is a routing
vehicle and its outputs carry no function.

The block
---------

The netlist ``flow/dycml_block/dycml_block.v`` is written by hand and
skips synthesis.

==================  =========================================================
Part                Connection
==================  =========================================================
clkbuf_dyc_4        A from the port clk, X on every block's CLK rail
sg13g2_tielo        holds every block's SEL low, the 0.4 V setting
x0 to x7            gate i drives gate i+1's A pair for even i and its B
                    pair for odd i
sg13g2_buf_1 and    make the true and complement rails of each input pair
sg13g2_inv_1        that no gate drives, from the ports d0 to d8
sg13g2_buf_1        take x7's X and X_N to the ports y and y_n
==================  =========================================================

You build it with ``make block``, which first makes the cells' views and
Liberty files if they are stale. The target runs this machine's
OpenROAD-flow-scripts on the ihp-sg13g2 platform, with the project's LEF,
GDS and Liberty brought in through the configuration in
``flow/dycml_block/config.mk``, and writes everything under
``build/block/``. The die is 131.52 um by 102.06 um, which keeps the
platform's margin of 17.5 um for the power ring. The target prints the wall
and CPU time of each step of the flow; the whole flow takes about 95 s.

Beside the flow's results, ``build/block/`` then holds ``6_final.cdl``, the
block's netlist for the kit's KLayout LVS, which ``flow/write_block_cdl.tcl``
writes with OpenROAD's write_cdl.

Placement
---------

``flow/place_dycml.tcl`` places the DyCML blocks before the row cells. It
abuts them in one row on a row boundary that carries VDD, in orientation R0
or MY only, because a flip about the x axis would exchange the CLK and SEL
rails, and it fixes them there. It stops when a block has no Metal1 VDD
rail on its bottom edge, when the blocks have different heights or when
they do not fit the core. OpenROAD places the row cells around them. The
block has no clock tree, because clkbuf_dyc_4 is the clock driver.

The Metal2 and Metal4 tracks are set to the tech LEF's pitch of 0.48 um on
the site grid by ``flow/make_tracks_dycml.tcl``, so that every differential
pin of a DyCML block lies on a track.

Power grid
----------

``flow/pdn_dycml.tcl`` builds the platform's ring, stripes and Metal1
followpins unchanged. The followpins stop short of the row of blocks, so
``flow/join_dycml_rails.tcl`` then lays Metal1 bridges of the followpins'
width along the blocks' three rails, from the followpin end on the left to
the one on the right. ``check_power_grid`` passes on VDD and VSS with the
bridges and fails without them.

Routing and sign-off
--------------------

Detailed routing ends with no violation. Each input pin of the XOR reaches
down to a foot that no Metal3 or Metal4 of the cell covers, so the router
lands a via there (DyCML gates, section Layout). Before that redraw the
router found no access point on A, and reached B and B_N only with shorts.

signoff/dycml.toml names the block's database and GDS under ``[routed]``,
so ``signoff run`` checks it with the kit's KLayout DRC and with LVS, and
checks that it uses clkbuf_dyc_4 and dycml_xor2_1 as they are now drawn.
The block's timing, antennas and density are not checked there. CI routes
the block from source in every run.

Load-window check
-----------------

``flow/load_window.tcl`` judges every net that an X or X_N pin of a DyCML
block drives. It counts the inputs that the net reaches by kind, adds the
net's wiring from the SPEF that OpenRCX writes with the kit's rules, and
compares the sum with the driving cell's window. The two nets of one gate
must lie within 0.4 fF of each other. The windows and the load of each kind
of input are kept in ``flow/load_windows.tcl``.

=================  ==========  ==============================================
Kind of input      Load (fF)   Source
=================  ==========  ==============================================
XOR A or A_N       2.13        row ``xor2_input_load_a`` at ss
XOR B or B_N       4.67        row ``xor2_input_load_b`` at ss
buffer A or A_N    2.21        row ``buf1_input_load_a`` at ss
kit cell input     Liberty     the pin's capacitance in the kit's ss Liberty
=================  ==========  ==============================================

You run it with ``make load-window`` after ``make signoff``, which runs::

    tclsh flow/load_window.tcl -verilog build/block/6_final.v \
        -spef build/block/6_final.spef -def build/block/6_final.def \
        -pending signoff/pending -figures build/signoff/dycml/spec/values.csv

It prints one line for each net and each pair, with the inputs by kind,
the wiring, the load, the window and the verdict. A miss passes only where
``signoff/pending`` lists it as ``release:routed:load_window:NET`` or
``release:routed:load_window_pair:INSTANCE`` with the measured value, and
a listed row under which nothing misses fails. With ``-figures`` it stops
when a kept input load differs by more than 1% from the last sign-off run.
It also compares the wiring of the longest net with its routed length
times the tech LEF's capacitance per um.

The XOR's window of 1.75 fF to 2.25 fF holds one A input only with less
than 1.3 um of wire, and no B input, so every gate-driven net of the block
misses until the window is widened. In the CI run all 16 nets miss, with
loads of 3.29 fF to 6.75 fF, and each is listed with its value. Seven of the
eight pairs lie within 0.4 fF. The eighth, x7's, differs by 0.54 fF,
because its two nets run 10.1 um and 5.8 um to the kit buffers that take
the block's outputs, and it is listed too. The hand check compares the
longest net, x3_out_n with 18.0 um of Metal3 and Metal4, and finds the
SPEF's capacitance to ground 1.09 times the tech LEF's figure.

Second LVS
----------

``make lvs-klayout`` runs the kit's own KLayout LVS deck on every cell and
on the routed block, and writes ``lvs/report.rst``, with KLayout's verdict
beside signoff's. For the block, the schematic is ``6_final.cdl`` and
signoff's verdict is the LVS of its routed check.
