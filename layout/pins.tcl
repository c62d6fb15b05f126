# Pins and port labels

namespace eval pin {

    # Differential pin shapes of each cell, for the arrays that use it
    variable shapes [dict create]

    # Port order of the cell being drawn, as on its .subckt line
    variable order [list]

    # Set the port order of the cell being drawn
    proc order {names} {
        variable order
        set order $names
    }

    # Label a rectangle as a port of the top cell
    # Ports take their place in the order set for the cell, so that the LEF
    # lists them as the schematic does.
    proc label {name layer x1 y1 x2 y2 class use} {
        variable order
        set index [lsearch -exact $order $name]
        if {$index < 0} {
            error "port $name is not in the port order"
        }
        draw::box $x1 $y1 $x2 $y2
        magic::label $name c $layer
        select clear
        select area label
        port make [expr {$index + 1}]
        port class $class
        port use $use
        select clear
    }

    # Return the x of a pin track, counted from the left edge
    proc track {index} {
        return [expr {$index * $::rules::pin_pitch}]
    }

    # Draw a vertical differential pin on Metal2 and label it
    # The track must lie inside the cell, never on its edge.
    proc differential {name index y1 y2 class} {
        set x [track $index]
        if {$x <= 0.0 || $x >= $::frame::width - 1e-6} {
            error "pin $name: track $index is on or past the cell edge"
        }
        set half [expr {$::rules::pin_width / 2.0}]
        set x1 [expr {$x - $half}]
        set x2 [expr {$x + $half}]
        draw::vwire m2 $x $y1 $y2 $::rules::pin_width
        label $name m2 $x1 $y1 $x2 $y2 $class signal
        variable shapes
        dict lappend shapes $::frame::name [list $name m2 $x1 $y1 $x2 $y2 $class]
        puts "pin: $name on track $index at x = [format %.2f $x]"
    }
}
