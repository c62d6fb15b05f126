# Abutment arrays of blocks

namespace eval array {

    # Instances placed in the array being drawn
    variable instances [list]

    # Magic's name for each DEF orientation
    variable orientations {N 0 FN h}

    # Start an array cell of the given size in sites and block rows
    proc begin {name sites rows} {
        variable instances
        set instances [list]
        set ::frame::name $name
        set ::frame::kind block
        set ::frame::width [expr {$sites * $::rules::site_width}]
        set ::frame::height [expr {$rows * [rules::block_height]}]
        set ::frame::psd_hints [list]
        puts "array: drawing $name, $sites sites by $rows block rows"
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            cellname delete $name
        }
        cellname create $name
        load $name
        units microns
        snap internal
    }

    # Place a row of abutting instances of a cell at y, one for each orientation
    # With an empty cell, each entry of the sequence names its own cell and
    # orientation, as in {dycml_buf_1 FN}.
    proc row {cell y sequence} {
        variable instances
        variable orientations
        set x 0.0
        foreach entry $sequence {
            set orientation $entry
            if {$cell eq "" || [llength $entry] == 2} {
                lassign $entry entry_cell orientation
            } else {
                set entry_cell $cell
            }
            lassign [dict get $::frame::sizes $entry_cell] width height
            set index [llength $instances]
            set name ${entry_cell}_$index
            magic::box values 0 0 0 0
            if {$orientation eq "FN"} {
                set child_x $width
            } else {
                set child_x 0.0
            }
            getcell $entry_cell [dict get $orientations $orientation] \
                child [draw::snap $child_x]um 0um parent [draw::snap $x]um [draw::snap $y]um
            identify $name
            lappend instances [list $name $entry_cell $x $y $orientation $width]
            puts "array: $name at x = [format %.2f $x], y = [format %.2f $y], $orientation"
            set x [expr {$x + $width}]
        }
        return $x
    }

    # Copy every instance's differential pins into the top cell as indexed ports
    proc pins {} {
        variable instances
        foreach instance $instances {
            lassign $instance name cell x y orientation width
            set index [lindex [split $name _] end]
            foreach shape [dict get $::pin::shapes $cell] {
                lassign $shape pin layer x1 y1 x2 y2 class
                if {$orientation eq "FN"} {
                    lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
                }
                set left [expr {$x + $x1}]
                set right [expr {$x + $x2}]
                set bottom [expr {$y + $y1}]
                set top [expr {$y + $y2}]
                draw::rect $layer $left $bottom $right $top
                pin::label ${pin}_$index $layer $left $bottom $right $top $class signal
            }
        }
    }

    # Draw and label the rails of stacked block rows, joined by straps past the last block
    # Each block joins its own VDD rails; the straps join VSS, CLK and SEL of all rows.
    proc rails {rows blocks_width} {
        set width $::frame::width
        set half [expr {$::rules::supply_rail_width / 2.0}]
        set signal_half [expr {$::rules::signal_rail_width / 2.0}]
        set block [rules::block_height]
        set strap_vss [expr {$blocks_width + 0.30}]
        set strap_clock [expr {$blocks_width + 0.72}]
        set strap_select [expr {$blocks_width + 1.14}]
        set top [expr {$rows * $block}]

        # Draw the straps
        draw::vwire m2 $strap_vss [expr {$block / 2.0 - 0.145}] [expr {$top - $block / 2.0 + 0.145}]
        draw::vwire m2 $strap_clock [expr {$::rules::clock_rail_y - 0.145}] \
            [expr {$top - $block + $::rules::clock_rail_y + 0.145}]
        draw::vwire m2 $strap_select [expr {$::rules::select_rail_y - 0.145}] \
            [expr {$top - $block + $::rules::select_rail_y + 0.145}]

        # Draw and label each row's rails
        for {set row 0} {$row < $rows} {incr row} {
            set base [expr {$row * $block}]
            foreach y [rules::power_rails] {
                set y [expr {$base + $y}]
                frame::supply_rail $y
                pin::label VDD m1 0.0 [expr {$y - $half}] $width [expr {$y + $half}] inout power
            }
            foreach y [rules::ground_rails] {
                set y [expr {$base + $y}]
                frame::supply_rail $y
                draw::via1 $strap_vss $y vertical
                pin::label VSS m1 0.0 [expr {$y - $half}] $width [expr {$y + $half}] inout ground
            }
            foreach {pin y use x} [list CLK $::rules::clock_rail_y clock $strap_clock \
                SEL $::rules::select_rail_y signal $strap_select] {
                set y [expr {$base + $y}]
                draw::hwire m3 $y 0.0 $width $::rules::signal_rail_width
                draw::via2 $x $y vertical horizontal
                pin::label $pin m3 0.0 [expr {$y - $signal_half}] $width [expr {$y + $signal_half}] input $use
            }
        }
    }

    # Set the abutment box of the array
    proc finish {} {
        load $::frame::name
        units microns
        property FIXED_BBOX [format "0 0 %.3f %.3f" $::frame::width $::frame::height]
        puts "array: finished $::frame::name"
    }
}
