# DyCML cells for IHP SG13G2

This kit holds dynamic current-mode logic (DyCML) cells for IHP SG13G2 at 1.2 V. A DyCML gate draws nearly the same charge from the supply in every cycle, whatever its data, so a secure element built from these cells does not show its data in its supply current. The circuit follows A Dynamic Current Mode Logic to Counteract Power Analysis Attacks, section 3.1, with the swing set by switched capacitors.

The kit draws every layout with its own Magic Tcl procedures from the device generators of the kit under `$PDK_ROOT/ihp-sg13g2`. The user guide is in doc/.

## Setting up

You need a machine with the tools that the project uses: Magic, Netgen, ngspice, KLayout, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `.ci/run` installs the few Debian packages on top (make, patch, rsync, Tcl and GNU time).

Build every cell from source and sign off the kit:

    make signoff

Run the project's tests:

    make check

The last line that `signoff` prints decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the list of open items, so the kit is not released while that list holds a row.

## Documents

| Document | Contents |
|---|---|
| doc/dycml_gates.rst | the DyCML gate, its ports, settings, ratings and clocking |
| doc/physical_rules.rst | grid, rails, pins, wells and ties of every cell |
| doc/verification.rst | benches, figures, tests and planted faults |
| doc/design_review.rst | each review finding with the test or run that covers it |

## Other targets

| Target | What it does |
|---|---|
| `make` | draws every cell and writes its GDS and LEF under build/ |
| `make gds CELL=name` | redraws one cell, as the planted faults do |
| `make views` | copies the built LEF of the library cells into lef/ for committing |
| `make clean` | removes build/ |

`bash .ci/run` does what CI does. It installs the packages, builds, runs the tests and the sign-off, and prints the open items with the time of each stage.
