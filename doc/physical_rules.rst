Physical rules
==============

Every cell of the kit is drawn on the grid of the kit's standard cells, so
that row cells abut the kit's ``sg13g2_stdcell`` rows and DyCML blocks stand
in a standard-cell region whose rows pair as VDD, VSS, VDD. The numbers
below are the kit's own. The Magic procedures read them from
``layout/rules.tcl``, and no cell script repeats them.

Grid and size
-------------

=====================  ==========================================================
Item                   Value
=====================  ==========================================================
Site                   the kit's CoreSite, 0.48 um by 3.78 um
Row-cell height        3.78 um
DyCML block height     7.56 um, two kit rows
Cell width             a multiple of 0.48 um
=====================  ==========================================================

Rails
-----

A DyCML block has VDD at y = 0 and y = 7.56 um and VSS at y = 3.78 um, so
the NMOS devices sit in the middle of the block around VSS and the PMOS
devices in the bands next to the VDD rails. Blocks in a row abut and share
the Metal1 rails and both Metal3 rails. Blocks stack at a pitch of 7.56 um,
sharing a VDD rail, and are never flipped about the x axis, because that
would exchange the CLK and SEL rails.

=====================  ===================  ==========  ======================
Rail                   Layer                Width (um)  Centre
=====================  ===================  ==========  ======================
VDD, VSS               Metal1               0.44        y = 0, 3.78 and 7.56
CLK                    Metal3               0.40        y = 2.52
SEL                    Metal3               0.40        y = 5.04
=====================  ===================  ==========  ======================

A row cell has VSS at y = 0 and VDD at y = 3.78 um on the same Metal1
rails, as the kit's cells do, and abuts them in every flip.

Every rail runs the full width of the cell.

Pins
----

The differential pins of a DyCML block (A and A_N, B and B_N, X and X_N)
are vertical Metal2 shapes 0.20 um wide on the tracks x = 0.48 k um. A pin
is never on the cell edge, and the two rails of a pair are on adjacent
tracks. An input pin reaches down to a foot with no Metal3 or Metal4 of
the block above it, where a router lands its via. Row cells have Metal1
pins, as the kit's cells do.

Wells, implants and ties
------------------------

In a row cell the NWell runs from y = 1.75 um to 0.39 um beyond the top
edge, as in the kit's cells. A DyCML block mirrors that in each half: its
NWell runs from 0.39 um below the bottom edge up to y = 2.03 um, and from
y = 5.53 um up to 0.39 um above the top edge.

pSD covers every PMOS device and every ptap1 tie, and runs past both sides
of the cell as it does in the kit's cells (up to y = 3.60 um in a row cell),
so that cells abut without a pSD spacing error.

Every cell carries its own ties: a ptap1 strip under each VSS rail and an
ntap1 strip under each VDD rail. The kit has no tap cells.
