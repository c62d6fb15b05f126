Clock buffers
=============

A DyCML row needs a full-swing clock on its Metal3 CLK rail, with rising
and falling edges of equal delay, because the rising edge starts the
evaluation and the falling edge starts the precharge. clkbuf_dyc_4 is a
two-stage, non-inverting buffer that drives one such rail. It is a row
cell on the kit's CoreSite and abuts ``sg13g2_stdcell`` cells in every
flip, so it is placed in an ordinary standard-cell row beside the blocks
that it clocks.

Circuit
-------

Both stages are inverters. Every finger of the cell is 0.86 um wide in
the NMOS strip and 1.20 um wide in the PMOS strip, at the kit's minimum
length of 0.13 um.

=======  ===========  =================  =================
Stage    Fingers      NMOS width (um)    PMOS width (um)
=======  ===========  =================  =================
input    2            1.72               2.40
output   4            3.44               4.80
=======  ===========  =================  =================

The PMOS-to-NMOS ratio of 1.40 balances the rise and fall delays into the
rated load. A larger input stage than in the kit's sg13g2_buf_4 keeps
both edges shorter than that buffer's at the same area, at the cost of a
larger input capacitance.

Layout
------

clkbuf_dyc_4 is 8 sites (3.84 um) wide and 3.78 um high. The six NMOS
fingers share one strip of diffusion and the six PMOS fingers another, so
that the input and output stages share a rail column. Every gate runs
through the band between the strips, where the two poly contacts and the
pins sit. The cell uses Metal1 alone.

=====  =========  ========  ===========================================
Pin    Direction  Layer     Function
=====  =========  ========  ===========================================
A      input      Metal1    clock in
X      output     Metal1    X = A, full swing
VDD    supply     Metal1    rail at the top edge
VSS    ground     Metal1    rail at the bottom edge
=====  =========  ========  ===========================================

Rating
------

clkbuf_dyc_4 is rated for one DyCML clock rail of 16 dycml_xor2_1 blocks.
Each block's CLK pin, with its own stretch of the Metal3 rail, takes
2.55 fF at tt and 2.50 fF at ss, as the charge of one rising edge over the
swing (recorded row ``clkbuf4_row_pin``). The rated load of 0.048 pF was
set when a pin took 2.71 fF, before the XOR's inputs were redrawn for pin
access, with 4.7 fF allowed for the wire from the buffer to the rail
(about 65 um of Metal2). It now leaves 7.3 fF for that wire.

The bench ``clkbuf_dyc_4_row`` drives such a rail: 16 extracted blocks on
a chain of Metal3 segments of 2.5 ohm each, which is the tech LEF's sheet
resistance over one block's 9.6 um of 0.40 um rail. The rows
``clkbuf4_row_edge_rise`` and ``clkbuf4_row_edge_fall`` hold the edge at
the 16th block within the 20 ps to 200 ps that the gates are rated for.
The edge is stated as the full ramp of a straight edge with the same 20%
to 80% time, the form in which the gates' window bench gives its clock.

Liberty
-------

The Liberty files ``lib/dycml_tt_1p20V_25C.lib`` and
``lib/dycml_ss_1p08V_125C.lib`` come from the project's characteriser,
``char/characterise.tcl``, which runs ngspice on the netlist that
``signoff extract`` writes. They use the kit's units and thresholds, and a
grid of 7 input slews by 7 loads.

===========================  =====================================================
Axis                         Points
===========================  =====================================================
Input slew (ns, 20% to 80%)  0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263
Load (pF)                    0.001, 0.006, 0.012, 0.024, 0.048, 0.0936, 0.144
===========================  =====================================================

max_capacitance is the last load of the grid. Each input edge of the
characteriser is a straight ramp, as signoff's own re-simulation uses. The
energy of a transition is what VDD delivers over it, less the leakage,
and for a rising output less the load's C times VDD squared. The Verilog
model's specify delays are the tt Liberty's delays at 0.0966 ns into the
rated load, written by ``char/verilog.tcl``.

You make the Liberty and the model with ``make lib``, and ``make views``
copies them into ``lib/`` and ``cells/clkbuf_dyc_4/`` for committing.
signoff compares the committed files with fresh ones in every run.

Comparison with the kit
-----------------------

``doc/clkbuf_vs_kit.rst`` sets clkbuf_dyc_4 beside sg13g2_buf_4, both
characterised by the same characteriser on the same grid, and judges the
three aims of the cell: a rise-to-fall delay mismatch under 3% at the
rated load, no delay longer than sg13g2_buf_4's on the same edge, and no
larger area. ``make compare`` writes the page and fails if the
characteriser's delays of sg13g2_buf_4 differ from the kit's own Liberty
by more than 15%.
