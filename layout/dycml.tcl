# DyCML gate procedures

# Every DyCML gate of the kit is a block of two rows, 20 sites wide, with the
# same latch, Q1, clock inverters, C1 bank, resets and select switch around
# its own network. These procedures draw those shared parts at the kit's
# positions, and each cell's script draws its network and inputs.
namespace eval dycml {
    namespace export at size place column_x column_line side_strip join_gates

    # Size table of the cell being drawn
    variable sizes {}

    # Sizes of the shared devices: total width and length in um, fingers
    # A cell's own table adds its network, Q1 and C1a, and may override
    # any of these. MC1B's two fingers split its width on the 10 nm grid,
    # which the generator draws exactly.
    variable shared_sizes {
        MP1  0.30 0.13 1
        MP2  0.30 0.13 1
        MP3  0.30 0.13 1
        MP4  0.30 0.13 1
        MP5  0.50 0.13 1
        MP6  0.60 0.13 1
        MN7  0.30 0.13 1
        MN8  0.30 0.13 1
        MN9  0.30 0.13 1
        MN10 0.50 0.13 1
        MN11 0.30 0.13 1
        MC1B 1.00 1.00 2
    }

    # Widths that the shared drawing leaves room for
    variable ranges {
        MQ1  0.90 1.04
        MC1A 0.15 1.60
        MC1B 0.80 1.30
    }

    # Names that a cell's script may share with these procedures
    variable shared {}
}

# Link namespace variables into the calling procedure
proc dycml::use {args} {
    foreach name $args {
        uplevel 1 [list variable $name]
    }
}

# Link the shared names into the global scope of a cell's script
# A link made by an earlier cell is made again. A plain variable of the
# same name is removed first, since unsetting a link would remove the
# namespace variable behind it.
proc dycml::share {args} {
    foreach name $args {
        if {[catch {uplevel #0 [list upvar #0 ::dycml::$name $name]}]} {
            uplevel #0 [list unset $name]
            uplevel #0 [list upvar #0 ::dycml::$name $name]
        }
    }
}

# Return one column of the size table
# The cell's own table comes before the shared one.
proc dycml::size {name column} {
    variable sizes
    variable shared_sizes
    foreach {device width length fingers} [concat $sizes $shared_sizes] {
        if {$device eq $name} {
            return [dict get [dict create width $width length $length fingers $fingers] $column]
        }
    }
    error "no size for $name"
}

# Return x at an offset from the centre line
proc dycml::at {offset} {
    variable centre
    return [expr {$centre + $offset}]
}

# Place one device from the size table
proc dycml::place {name type gate_side args} {
    return [device::place $name $type [size $name width] [size $name length] \
        [size $name fingers] $gate_side {*}$args]
}

# Return the centre x of a device's column
proc dycml::column_x {device side} {
    return [device::centre_x [dict get $device $side]]
}

# Run a Metal1 line out of a column to y
proc dycml::column_line {device side y {offset 0.0}} {
    variable line_width
    lassign [dict get $device $side] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0 + $offset}]
    draw::vwire m1 $x [expr {min($y, $y1)}] [expr {max($y, $y2)}] $line_width
    return $x
}

# Run a Metal1 strip out of a column to y, clear of the device's gate pad
proc dycml::side_strip {device side y} {
    use pad_half line_width
    set gate_x [device::centre_x [dict get $device channel]]
    set sign [expr {$side eq "right" ? 1.0 : -1.0}]
    set near [expr {$gate_x + $sign * ($pad_half + $::rules::metal1_space)}]
    set far [expr {$near + $sign * $line_width}]
    lassign [dict get $device $side] x1 y1 x2 y2
    draw::rect m1 [expr {min($near, $far)}] [expr {min($y, $y1)}] [expr {max($near, $far)}] [expr {max($y, $y2)}]
    return [expr {($near + $far) / 2.0}]
}

# Join a device's gate to the gate of the device straight below it
proc dycml::join_gates {upper lower} {
    lassign [dict get $upper channel] x1 y1 x2 y2
    draw::rect poly $x1 [lindex [dict get $lower channel] 3] $x2 $y1
}

# Start a DyCML block and set the kit's rows and columns
# A size outside the widths that the drawing leaves room for stops it.
proc dycml::begin {cell sizes ports} {
    variable shared
    variable ranges
    set dycml::sizes $sizes
    foreach {name low high} $ranges {
        set width [size $name width]
        if {$width < $low - 1e-9 || $width > $high + 1e-9} {
            error "$name width $width is outside the drawn range $low to $high um"
        }
    }

    # Start the block and name its rails
    frame::begin $cell 20 block
    pin::order $ports
    use vss vdd_low vdd_high centre reach flank line_half line_width pad_half pin_length
    set vss [lindex [rules::ground_rails] 0]
    set vdd_low [lindex [rules::power_rails] 0]
    set vdd_high [lindex [rules::power_rails] 1]

    # Set the centre line between pin tracks 13 and 14
    # The latch, the network and Q1 are mirrored about it, so that each
    # differential pair takes the same wiring.
    set centre [expr {13.5 * $rules::pin_pitch}]

    # Name the reaches of vias, gate pads and wires
    set reach $rules::via_reach
    set flank $rules::via_side_reach
    set line_half $rules::metal1_half
    set line_width $rules::metal1_width
    set pad_half 0.13

    # Set the pin length, the shortest that Metal2's minimum area allows
    set pin_length [expr {$rules::metal2_area / $rules::pin_width}]

    # Set the kit's rows and columns
    use gate_row lower_lane network_row upper_lane jog_row output_n_row \
        output_row latch_row clock_pad_row clock_i_row clock_n_lane \
        lower_pmos_top inverter_gate_row reset_gate_row clock_n_gate_row \
        d_bar_row clock_i_turn_row lower_nmos_row q1_row c1a_row strip_top \
        clock_i_gate clock_n_gate clock_n_via clock_i_riser clock_i_step_row \
        clock_i_outer clock_i_mirror clock_i_mirror_bottom clock_x \
        reset_near_x reset_far_x switch_x c1a_right c1b_right c1b_bottom \
        island_bottom island_top upright_via_row turn_row straight_foot

    # Set the rows of the upper half
    # The network sits under the select rail with its gate contacts toward VSS;
    # the latch sits above it with its own gates contacted toward the network.
    set gate_row 4.31
    set lower_lane 4.86
    set network_row 4.97
    set upper_lane 5.27
    set jog_row 5.64
    set output_n_row 5.76
    set output_row 6.24
    set latch_row 6.61
    set clock_pad_row 6.98
    set clock_i_row 7.15

    # Set the rows of the lower half
    # The resets and the switch keep their gates 0.30 um from the tie's pSD
    # (pSD.j); their gate contacts sit below the D bar, toward the CLK_N lane.
    set clock_n_lane 1.40
    set lower_pmos_top 1.72
    set inverter_gate_row 2.10
    set reset_gate_row 2.05
    set clock_n_gate_row 1.85
    set d_bar_row 2.54
    set clock_i_turn_row 2.56
    set lower_nmos_row 2.59
    set q1_row 2.91
    set c1a_row 2.95
    set strip_top 3.30

    # Set the columns of the clocks, the resets, the switch, C1a and C1b
    # C1a grows leftward from c1a_right and C1b from c1b_right, so every size in
    # the range keeps the same wiring.
    set clock_i_gate [at 1.385]
    set clock_n_gate [at 2.455]
    set clock_n_via [at 1.59]
    set clock_i_riser [at 2.45]
    set clock_i_step_row 3.20
    set clock_i_outer [expr {$frame::width - 0.30}]
    set clock_i_mirror [expr {2 * $centre - $clock_i_outer + 0.02}]
    set clock_i_mirror_bottom 4.67
    set clock_x [at 2.865]
    set reset_near_x [at -1.18]
    set reset_far_x [at -2.20]
    set switch_x [at -3.22]
    set c1a_right [at -4.12]
    set c1b_right [at -2.28]
    set c1b_bottom 4.30

    # Set the rows of the network's gate contacts
    # Each contact sits on a Metal1 island between the VSS rail and the
    # strip. An upright via stands on the island's lower edge.
    set island_bottom [expr {$vss + $rules::supply_rail_width / 2.0 + $rules::metal1_space}]
    set island_top [expr {$gate_row + $rules::contact_size / 2.0 + 0.05}]
    set upright_via_row [expr {$island_bottom + $reach}]

    # Set the feet of the pins of the input pair next to the tail
    # One input of the pair turns under the tail on Metal2 just above the
    # CLK rail, and the other's pin stops 0.21 um above that turn. No Metal3
    # or Metal4 of the block lies over a pin's foot, so a router lands its
    # via there.
    set turn_row 2.835
    set straight_foot 3.155

    # List the names that a cell's script may share
    set shared [list vss vdd_low vdd_high centre reach flank line_half \
        line_width pad_half pin_length gate_row lower_lane network_row \
        upper_lane jog_row output_n_row output_row latch_row clock_pad_row \
        clock_i_row clock_n_lane lower_pmos_top inverter_gate_row \
        reset_gate_row clock_n_gate_row d_bar_row clock_i_turn_row \
        lower_nmos_row q1_row c1a_row strip_top clock_i_gate clock_n_gate \
        clock_n_via clock_i_riser clock_i_step_row clock_i_outer \
        clock_i_mirror clock_i_mirror_bottom clock_x reset_near_x \
        reset_far_x switch_x c1a_right c1b_right c1b_bottom island_bottom \
        island_top upright_via_row turn_row straight_foot]
}

# Place the latch and tie its sources to the upper VDD rail
# Returns a dictionary of MP1 to MP4.
proc dycml::latch {} {
    use latch_row vdd_high
    set latch_pitch [device::pitch sg13_lv_pmos [size MP1 width] [size MP1 length]]

    # Place the four devices
    # MP3 and MP4 stand apart so that their sources reach VDD between them.
    set MP1 [place MP1 sg13_lv_pmos top -x [at [expr {-2 * $latch_pitch}]] -y $latch_row]
    set MP3 [place MP3 sg13_lv_pmos none -x [at [expr {-$latch_pitch}]] -y $latch_row]
    set MP4 [place MP4 sg13_lv_pmos none -x [at $latch_pitch] -y $latch_row]
    set MP2 [place MP2 sg13_lv_pmos top -x [at [expr {2 * $latch_pitch}]] -y $latch_row]

    # Tie the latch sources to the upper VDD rail
    # The end columns leave sideways, clear of the clock gate pads.
    column_line $MP3 right $vdd_high
    column_line $MP4 left $vdd_high
    column_line $MP1 left $vdd_high -0.16
    column_line $MP2 right $vdd_high 0.16

    # Return the devices
    return [dict create MP1 $MP1 MP2 $MP2 MP3 $MP3 MP4 $MP4]
}

# Place Q1 on its side below the network
proc dycml::q1 {} {
    use q1_row
    return [place MQ1 sg13_lv_nmos top -x [at 0.0] -y $q1_row -rotate 90]
}

# Draw one output: the latch drain, the opposite latch gate and the network drain
# The gate's contact sits on the far side of the centre line from its own
# drain, so that X and X_N run no Metal1 side by side.
proc dycml::output {gate_device contact_x row latch latch_side network network_side} {
    use line_half pad_half line_width jog_row
    set latch_x [column_x $latch $latch_side]
    set network_x [column_x $network $network_side]
    device::gate_contact $gate_device $contact_x $row
    if {$contact_x > $latch_x} {
        draw::hwire m1 $row [expr {$latch_x - $line_half}] [expr {$contact_x + $pad_half}] $line_width
    } else {
        draw::hwire m1 $row [expr {$contact_x - $pad_half}] [expr {$latch_x + $line_half}] $line_width
    }
    column_line $latch $latch_side [expr {$jog_row - $line_half}]
    draw::hwire m1 $jog_row [expr {min($network_x, $latch_x) - $line_half}] \
        [expr {max($network_x, $latch_x) + $line_half}] $line_width
    column_line $network $network_side [expr {$jog_row + $line_half}]
}

# Contact a network gate below the strip and drop it to Metal2
# A horizontal via sits on the gate row, and a vertical one stands
# upright on the island's lower edge, which it then fills. Each contact's
# Metal1 ends 0.05 um past the contact, the end enclosure that M1.c1 asks
# for. Returns the via's x.
proc dycml::gate_drop {device gate_offset drop_offset pad} {
    use gate_row island_bottom island_top upright_via_row reach flank
    set x [at $gate_offset]
    set via_x [at $drop_offset]

    # Set the via's row and the island's top
    if {$pad eq "horizontal"} {
        set via_half $reach
        set via_y $gate_row
        set top $island_top
    } else {
        set via_half $flank
        set via_y $upright_via_row
        set top [expr {$via_y + $reach}]
    }
    device::gate_contact $device $x $gate_row
    set left [expr {min($x - $rules::contact_size / 2.0, $via_x - $via_half)}]
    set right [expr {max($x + $rules::contact_size / 2.0, $via_x + $via_half)}]

    # Widen an upright via's island toward the via, clear of the network
    set grow up
    if {$pad eq "vertical"} {
        set grow [expr {$via_x > $x ? "right" : "left"}]
    }
    draw::area_rect m1 $left $island_bottom $right $top $rules::metal1_area $grow
    draw::via1 $via_x $via_y $pad vertical
    return $via_x
}

# Take TAIL down the centre line to Q1's upper row
# The lower via's Metal2 lies flat, 0.21 um above the input pair's turn.
proc dycml::tail {q1 network side} {
    use gate_row turn_row
    set tail_x [at 0.0]
    set tail_row [expr {max([device::centre_y [dict get $q1 top]], \
        $turn_row + 2 * $rules::metal2_half + $rules::metal2_space)}]
    column_line $network $side $gate_row
    draw::via1 $tail_x $gate_row horizontal vertical
    draw::vwire m2 $tail_x $tail_row $gate_row
    draw::via1 $tail_x $tail_row horizontal horizontal
}

# Draw the pins of the input pair next to the tail
# straight drops from its gate on track 12, and turned comes from its drop
# right of the tail, under the tail and straight's foot, to track 11. Each
# pin reaches up to the given top.
proc dycml::tail_pair {straight straight_top turned turned_drop turned_top} {
    use turn_row straight_foot upright_via_row
    set half $rules::metal2_half
    set turned_bottom [expr {$turn_row - $half}]
    pin::differential $straight 12 $straight_foot $straight_top input
    pin::differential $turned 11 $turned_bottom $turned_top input

    # Take turned from its drop to its pin
    set turned_pin [pin::track 11]
    draw::vwire m2 $turned_drop $turned_bottom $upright_via_row
    draw::hwire m2 $turn_row [expr {$turned_pin - $half}] [expr {$turned_drop + $half}]
}

# Draw X's and X_N's pins on tracks 13 and 14, each reaching up from its via
# X's pin starts 0.19 um below its via, so that its top sees no more of the
# CLK_I lane than X_N's does.
proc dycml::output_pins {} {
    use output_row output_n_row reach pin_length
    set x_pin_bottom [expr {$output_row - $reach - 0.19}]
    set x_n_pin_bottom [expr {$output_n_row - $reach}]
    pin::differential X 13 $x_pin_bottom [expr {$x_pin_bottom + $pin_length}] output
    pin::differential X_N 14 $x_n_pin_bottom [expr {$x_n_pin_bottom + $pin_length}] output
    draw::via1 [pin::track 13] $output_row horizontal vertical
    draw::via1 [pin::track 14] $output_n_row horizontal vertical
}

# Take MP1's and MP2's gates to the CLK_I lane above the latch
# Each pad grows toward the centre to the area that Metal1 needs.
proc dycml::latch_clock {latch} {
    use clock_pad_row clock_i_row clock_i_mirror clock_i_outer clock_i_mirror_bottom reach flank

    # Run each gate's pad up to the lane
    foreach device [list [dict get $latch MP1] [dict get $latch MP2]] grow {right left} {
        set x [device::centre_x [lindex [dict get $device pads] 0]]
        draw::via1 $x $clock_pad_row horizontal vertical
        draw::area_rect m1 [expr {$x - $reach}] [expr {$clock_pad_row - $flank}] \
            [expr {$x + $reach}] [expr {$clock_pad_row + $flank}] $rules::metal1_area $grow
        draw::vwire m2 $x $clock_pad_row $clock_i_row
    }
    draw::hwire m2 $clock_i_row [expr {$clock_i_mirror - $rules::metal2_half}] \
        [expr {$clock_i_outer + $rules::metal2_half}]

    # Mirror the upper part of the CLK_I riser left of the network
    # N1 and N2 then see CLK_I alike from both ends of their lanes. The stub
    # sits 0.02 um right of the true mirror, 0.21 um from the SEL via.
    draw::vwire m2 $clock_i_mirror $clock_i_mirror_bottom [expr {$clock_i_row + $rules::metal2_half}]
}

# Draw the C1 bank, the resets and the select switch left of Q1
# D joins Q1's lower row, C1a and the switch; E joins the switch, its
# reset and C1b. Returns a dictionary of the devices.
proc dycml::c1_bank {q1} {
    use switch_x reset_far_x reset_near_x strip_top c1a_right c1a_row c1b_right c1b_bottom \
        reset_gate_row clock_n_gate_row d_bar_row pad_half line_width line_half reach flank \
        vdd_low vdd_high vss
    set MQ1 $q1

    # Place the resets and the switch in a row left of Q1
    # Their columns from left to right are D E E VSS D VSS, and their tops
    # line up under the VSS rail.
    set MN10 [place MN10 sg13_lv_nmos none -x $switch_x -y [expr {$strip_top - [size MN10 width] / 2.0}]]
    set MN9 [place MN9 sg13_lv_nmos none -x $reset_far_x -y [expr {$strip_top - [size MN9 width] / 2.0}]]
    set MN8 [place MN8 sg13_lv_nmos none -x $reset_near_x -y [expr {$strip_top - [size MN8 width] / 2.0}]]

    # Place C1a on its side left of the switch
    set MC1A [place MC1A sg13_lv_nmos bottom -x [expr {$c1a_right - [size MC1A width] / 2.0}] \
        -y $c1a_row -rotate 90]

    # Place C1b's two fingers left of the network
    set c1b_length [size MC1B length]
    set c1b_width [size MC1B width]
    set first_finger [expr {floor($c1b_width / 0.02 + 1e-6) * 0.01}]
    set c1b_devices [list]
    set right $c1b_right
    foreach width [list $first_finger [expr {$c1b_width - $first_finger}]] index {1 2} {
        set finger_cell [device::generate sg13_lv_nmos $width $c1b_length 1 top]
        lassign [dict get $device::shapes $finger_cell diffusion] x1 y1 x2 y2
        set x [expr {$right - ($x2 - $x1) / 2.0}]
        lappend c1b_devices [device::place MC1B_$index sg13_lv_nmos $width $c1b_length 1 top \
            -x $x -y [expr {$c1b_bottom + $width / 2.0}]]
        set right [expr {$right - ($x2 - $x1) - $rules::active_space}]
    }

    # Contact the resets' and the switch's gates below the D bar
    # Each gate crosses under the bar to a contact well below it, toward the
    # CLK_N lane, so that no gate contact stands beside a D column. The resets'
    # contacts sit lower still, which keeps D's coupling to CLK_N down.
    foreach device [list $MN10 $MN9 $MN8] row [list $reset_gate_row $clock_n_gate_row $clock_n_gate_row] {
        set x [device::centre_x [dict get $device channel]]
        device::gate_contact $device $x $row
        draw::centred m1 $x $row [expr {2 * $pad_half}] $line_width
    }

    # Join D on one Metal1 bar: Q1's lower row, the reset's and the switch's drains
    lassign [dict get $MQ1 bottom] x1 y1 x2 y2
    set d_left [lindex [dict get $MN10 left] 0]
    draw::hwire m1 $d_bar_row $d_left [expr {$x1 + 0.16}] $line_width
    draw::stretch m1 [dict get $MN10 left] $d_bar_row
    draw::stretch m1 [dict get $MN8 left] $d_bar_row

    # Strap C1a's two rows at its right edge
    lassign [dict get $MC1A bottom] x1 y1 x2 y2
    set c1a_strap [expr {$c1a_right - 0.10}]
    draw::vwire m1 $c1a_strap $y1 [lindex [dict get $MC1A top] 3] $line_width

    # Land a Metal2 hop on D between C1a and the switch
    # The hop steps up to C1a's upper row, which keeps the two vias and their
    # Metal1 pads apart, and it keeps 0.4 um from the SEL riser.
    set c1a_via_x [expr {$c1a_right - 0.06}]
    set c1a_via_row [device::centre_y [dict get $MC1A top]]
    set hop_x [expr {$c1a_right + 0.29}]
    set hop_row [expr {$c1a_via_row - 0.405}]
    draw::via1 $hop_x $hop_row vertical
    draw::rect m1 $hop_x [expr {$d_bar_row - $line_half}] $d_left [expr {$hop_row + $reach}]
    draw::hwire m2 [expr {($hop_row + $c1a_via_row) / 2.0}] [expr {$c1a_via_x - $rules::metal2_half}] \
        [expr {$hop_x + $rules::metal2_half}]

    # Join C1a to D
    draw::via1 $c1a_via_x $c1a_via_row vertical

    # Tie C1a's gate to the lower VDD rail
    lassign [lindex [dict get $MC1A pads] 0] x1 y1 x2 y2
    draw::rect m1 $x1 $vdd_low $x2 $y2
    puts "dycml: D drawn"

    # Join E: the switch's and the reset's columns, up to C1b's strap
    set e_strap_row 4.31
    lassign [dict get $MN10 right] x1 y1 x2 y2
    lassign [dict get $MN9 left] left_x1 left_y1 left_x2 left_y2
    draw::rect m1 $x1 $left_y1 $left_x2 $left_y2
    set e_x [expr {([column_x $MN10 right] + [column_x $MN9 left]) / 2.0}]
    set e_y [expr {($left_y1 + $left_y2) / 2.0}]
    draw::via1 $e_x $e_y horizontal vertical
    draw::vwire m2 $e_x $e_y $e_strap_row
    draw::via1 $e_x $e_strap_row horizontal vertical

    # Fill the notch between the via and C1b's nearer column
    set c1b_column [dict get [lindex $c1b_devices 0] right]
    draw::rect m1 $e_x [expr {$e_strap_row - $flank}] [lindex $c1b_column 2] [expr {$e_strap_row + $flank}]

    # Strap C1b's columns along its lower edge
    # The strap keeps 0.22 um from the VSS rail, the space of a wide line (M1.e).
    set columns [list]
    foreach device $c1b_devices {
        lappend columns [dict get $device left] [dict get $device right]
    }
    set strap_left [tcl::mathfunc::min {*}[lmap column $columns {lindex $column 0}]]
    set strap_right [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 2}]]
    set strap_top [expr {[lindex [lindex $columns 0] 1] + 0.03}]
    draw::rect m1 $strap_left [expr {$vss + $rules::supply_rail_width / 2.0 + 0.22}] $strap_right $strap_top

    # Tie C1b's gates to the upper VDD rail
    set pads [lmap device $c1b_devices {lindex [dict get $device pads] 0}]
    draw::span m1 {*}$pads
    set riser_x [expr {([lindex $pads 0 0] + [lindex $pads 1 2]) / 2.0}]
    draw::vwire m1 $riser_x [lindex $pads 0 1] $vdd_high $line_width
    puts "dycml: E drawn"

    # Take SEL from the switch's gate up to the select rail
    # The via sits below the contact, and the riser crosses D's bar once.
    set sel_x [device::centre_x [dict get $MN10 channel]]
    set sel_y [expr {$reset_gate_row - 0.26}]
    draw::via1 $sel_x $sel_y vertical
    draw::area_rect m1 [expr {$sel_x - $flank}] [expr {$sel_y - $reach}] [expr {$sel_x + $flank}] \
        [expr {$reset_gate_row + $line_half}] $rules::metal1_area down
    draw::vwire m2 $sel_x $sel_y $rules::select_rail_y
    draw::via2 $sel_x $rules::select_rail_y vertical horizontal

    # Tie the resets' sources to VSS
    column_line $MN8 right $vss
    column_line $MN9 right $vss

    # Return the devices
    return [dict create MN8 $MN8 MN9 $MN9 MN10 $MN10 MC1A $MC1A MC1B $c1b_devices]
}

# Draw the gate's two clock inverters right of Q1 and their wiring
# The first inverter makes CLK_N for the resets, and the second makes
# CLK_I for Q1 and the precharge devices from CLK_N.
proc dycml::clocks {q1} {
    use clock_i_gate clock_n_gate lower_nmos_row lower_pmos_top inverter_gate_row q1_row \
        clock_i_turn_row clock_x clock_n_via clock_n_lane clock_n_gate_row reset_near_x \
        reset_far_x clock_i_riser clock_i_step_row clock_i_outer clock_i_row \
        pad_half line_width line_half reach flank vss vdd_low
    set MQ1 $q1

    # Place the clock inverters right of Q1, each PMOS below its NMOS
    set MN11 [place MN11 sg13_lv_nmos none -x $clock_i_gate -y $lower_nmos_row]
    set MN7 [place MN7 sg13_lv_nmos none -x $clock_n_gate -y $lower_nmos_row]
    set MP6 [place MP6 sg13_lv_pmos none -x $clock_i_gate -y [expr {$lower_pmos_top - [size MP6 width] / 2.0}]]
    set MP5 [place MP5 sg13_lv_pmos none -x $clock_n_gate -y [expr {$lower_pmos_top - [size MP5 width] / 2.0}]]

    # Join each inverter's gates and contact them between PMOS and NMOS
    foreach {nmos pmos} [list $MN11 $MP6 $MN7 $MP5] {
        set x [device::centre_x [dict get $nmos channel]]
        device::gate_contact $nmos $x $inverter_gate_row
        join_gates $nmos $pmos
        draw::centred m1 $x $inverter_gate_row [expr {2 * $pad_half}] $line_width
    }

    # Tie the inverters' sources to the rails
    foreach nmos [list $MN11 $MN7] pmos [list $MP6 $MP5] {
        column_line $nmos right $vss
        column_line $pmos right $vdd_low
    }

    # Join CLK_I: the second inverter's drains and Q1's gate
    set clock_i_strip [side_strip $MN11 left [expr {$q1_row + $line_half}]]
    side_strip $MP6 left $q1_row
    # The join stays level with Q1's gate pad, clear of D's row, and a block
    # under it fills the notch above the lane's via.
    lassign [lindex [dict get $MQ1 pads] 0] x1 y1 x2 y2
    draw::rect m1 $x1 $y1 [expr {$clock_i_strip + $line_half}] [expr {$q1_row + $line_half}]
    draw::rect m1 [expr {$clock_i_strip - $reach}] [expr {$clock_i_turn_row - $flank}] \
        [expr {$clock_i_strip + $line_half}] $y1

    # Join CLK_N: the first inverter's drains and the second inverter's gate
    # The drain strip passes 0.18 um from the second inverter's VSS column.
    set clock_n_strip [expr {$clock_n_gate - 0.425}]
    draw::rect m1 [expr {$clock_n_strip - $line_half}] [lindex [dict get $MP5 left] 1] \
        [expr {$clock_n_strip + $line_half}] [lindex [dict get $MN7 left] 3]
    draw::hwire m1 $inverter_gate_row $clock_i_gate [expr {$clock_n_strip + $line_half}] $line_width

    # Bring CLK from the clock rail to the first inverter's gate
    draw::hwire m1 $inverter_gate_row $clock_n_gate [expr {$clock_x + $reach}] $line_width
    draw::via1 $clock_x $inverter_gate_row horizontal vertical
    draw::jumper $clock_x [expr {$inverter_gate_row - $reach}] [expr {$rules::clock_rail_y + $reach}]
    draw::via2 $clock_x $rules::clock_rail_y vertical horizontal

    # Run CLK_N to the resets on a Metal2 lane below the lower NMOS row
    draw::via1 $clock_n_via $inverter_gate_row horizontal vertical
    draw::vwire m2 $clock_n_via $clock_n_lane $inverter_gate_row
    foreach x [list $reset_near_x $reset_far_x] {
        draw::vwire m1 $x $clock_n_lane $clock_n_gate_row $line_width
        draw::via1 $x $clock_n_lane vertical horizontal
    }
    draw::hwire m2 $clock_n_lane [expr {$reset_far_x - $reach}] [expr {$clock_n_via + $rules::metal2_half}]

    # Screen the CLK_N lane from N2's lane with VDD
    # N2's lanes look down on the CLK_N lane through the gaps between the input
    # drops, while N1's see only the CLK_I lane; a VDD strip closes those gaps.
    set screen_row 2.00
    set screen_x [at 0.12]
    draw::vwire m1 $screen_x $vdd_low $screen_row $line_width
    draw::via1 $screen_x $screen_row horizontal horizontal
    draw::hwire m2 $screen_row $reset_near_x [expr {$clock_i_strip - $reach}]

    # Run CLK_I up the right side to the latch's clock lane
    # Above the CLK jumper the riser steps out toward the cell edge, away from
    # the end of N1's lane, which would otherwise couple to CLK_I alone.
    draw::via1 $clock_i_strip $clock_i_turn_row horizontal
    draw::hwire m2 $clock_i_turn_row [expr {$clock_i_strip - $reach}] [expr {$clock_i_riser + $rules::metal2_half}]
    draw::vwire m2 $clock_i_riser [expr {$clock_i_turn_row - $rules::metal2_half}] \
        [expr {$clock_i_step_row + $rules::metal2_half}]
    draw::hwire m2 $clock_i_step_row [expr {$clock_i_riser - $rules::metal2_half}] \
        [expr {$clock_i_outer + $rules::metal2_half}]
    draw::vwire m2 $clock_i_outer [expr {$clock_i_step_row - $rules::metal2_half}] \
        [expr {$clock_i_row + $rules::metal2_half}]
}

# Strap the two VDD rails at the left edge
# Stacked blocks share the via on their common rail.
proc dycml::vdd_strap {} {
    use vdd_low vdd_high
    set strap_inset 0.30
    draw::via1 $strap_inset $vdd_low horizontal vertical
    draw::via1 $strap_inset $vdd_high horizontal vertical
    draw::vwire m2 $strap_inset $vdd_low $vdd_high
}
