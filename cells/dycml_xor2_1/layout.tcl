# dycml_xor2_1 layout

# Set device sizes: total width and length in um, fingers
# The wiring below is drawn for one finger per device and the rows for a length
# of 0.13 um in the network. Widths up to 1.5 times these fit, except MC1B,
# which fits up to 0.96 um: the upper NMOS gates keep 0.30 um from the tie's pSD.
set sizes {
    MP1  0.30 0.13 1
    MP2  0.30 0.13 1
    MP3  0.30 0.13 1
    MP4  0.30 0.13 1
    MP5  0.50 0.13 1
    MN1  0.50 0.13 1
    MN2  0.50 0.13 1
    MN3  0.50 0.13 1
    MN4  0.50 0.13 1
    MN5  0.50 0.13 1
    MN6  0.50 0.13 1
    MQ1  1.00 0.13 1
    MN7  0.30 0.13 1
    MN8  0.30 0.13 1
    MN9  0.30 0.13 1
    MN10 0.50 0.13 1
    MC1A 0.15 0.13 1
    MC1B 0.75 1.00 1
}

# Set the rows of gate pads and the channel of Q1
# Gates face the middle of each half; diffusions grow away from these rows.
set lower_pmos_gates 1.55
set lower_nmos_gates 2.33
set q1_channel 2.86
set upper_nmos_gates 5.44
set upper_pmos_gates 5.80

# Name the reaches of vias and wires
set reach $rules::via_reach
set flank $rules::via_side_reach
set half $rules::metal2_half
set line_half $rules::metal1_half
set line_width $rules::metal1_width
set lane_pitch $rules::metal2_pitch

# Start the block
frame::begin dycml_xor2_1 21 block
pin::order {A A_N B B_N X X_N CLK SEL VDD VSS}
set vdd_low [lindex [rules::power_rails] 0]
set vdd_high [lindex [rules::power_rails] 1]
set vss [lindex [rules::ground_rails] 0]
set rail_half [expr {$rules::supply_rail_width / 2.0}]

# Place one device from the size table
proc place {name type gate_side args} {
    foreach {device width length fingers} $::sizes {
        if {$device eq $name} {
            return [device::place $name $type $width $length $fingers $gate_side {*}$args]
        }
    }
    error "no size for $name"
}

# Place the lower PMOS row
set MP3 [place MP3 sg13_lv_pmos top -x [frame::x -3.72] -gate_row $lower_pmos_gates]
set MP1 [place MP1 sg13_lv_pmos top -x [frame::x -2.70] -gate_row $lower_pmos_gates]
set MP2 [place MP2 sg13_lv_pmos top -x [frame::x 2.70] -gate_row $lower_pmos_gates]
set MP4 [place MP4 sg13_lv_pmos top -x [frame::x 3.72] -gate_row $lower_pmos_gates]

# Place the network and Q1
set MN4 [place MN4 sg13_lv_nmos bottom -x [frame::x -3.72] -gate_row $lower_nmos_gates]
set MN1 [place MN1 sg13_lv_nmos bottom -x [frame::x -2.70] -gate_row $lower_nmos_gates]
set MN5 [place MN5 sg13_lv_nmos bottom -x [frame::x -1.68] -gate_row $lower_nmos_gates]
set MQ1 [place MQ1 sg13_lv_nmos both -x [frame::x 0.0] -y $q1_channel -rotate 90]
set MN6 [place MN6 sg13_lv_nmos bottom -x [frame::x 1.68] -gate_row $lower_nmos_gates]
set MN3 [place MN3 sg13_lv_nmos bottom -x [frame::x 2.70] -gate_row $lower_nmos_gates]
set MN2 [place MN2 sg13_lv_nmos bottom -x [frame::x 3.72] -gate_row $lower_nmos_gates]

# Place the clock inverter, resets, switch and capacitors
set MN7 [place MN7 sg13_lv_nmos top -x [frame::x -3.21] -gate_row $upper_nmos_gates]
set MN8 [place MN8 sg13_lv_nmos top -x [frame::x -2.19] -gate_row $upper_nmos_gates]
set MN10 [place MN10 sg13_lv_nmos top -x [frame::x -1.17] -gate_row $upper_nmos_gates]
set MC1A [place MC1A sg13_lv_nmos top -x [frame::x 0.0] -gate_row $upper_nmos_gates]
set MN9 [place MN9 sg13_lv_nmos top -x [frame::x 1.08] -gate_row $upper_nmos_gates]
set MC1B [place MC1B sg13_lv_nmos top -x [frame::x 2.58] -gate_row $upper_nmos_gates]
set MP5 [place MP5 sg13_lv_pmos bottom -x [frame::x -3.21] -gate_row $upper_pmos_gates]
puts "xor2: devices placed"

# Measure the width of a contact column
lassign [dict get $MN1 left] x1 y1 x2 y2
set column_half [expr {($x2 - $x1) / 2.0}]

# Return the first gate pad of a device
proc gate_pad {device} {
    return [lindex [dict get $device pads] 0]
}

# Return the centre x of a device's column, or of its gate pad
proc centre_x {device key} {
    if {$key eq "pads"} {
        return [device::centre_x [gate_pad $device]]
    }
    return [device::centre_x [dict get $device $key]]
}

# Tie the PMOS sources to the lower VDD rail
foreach {device column} [list $MP3 left $MP1 right $MP2 left $MP4 right] {
    draw::stretch m1 [dict get $device $column] $vdd_low
}

# Tie the NMOS sources of the upper row to VSS
foreach {device column} [list $MN7 right $MN8 left $MN9 right $MC1A left $MC1A right $MC1B left $MC1B right] {
    draw::stretch m1 [dict get $device $column] $vss
}

# Tie MP5's source to the upper VDD rail
draw::stretch m1 [dict get $MP5 right] $vdd_high

# Join the output drains of each side
# Each output takes one Metal1 stub from its PMOS pair to its NMOS pair, drawn
# alike on both sides, so X and X_N carry equal wiring.
set stub_bottom 0.455
set output_x [expr {([centre_x $MP3 right] + [centre_x $MP1 left]) / 2.0}]
set output_n_x [expr {([centre_x $MP2 right] + [centre_x $MP4 left]) / 2.0}]
draw::span m1 [dict get $MP3 right] [dict get $MP1 left]
draw::span m1 [dict get $MN4 right] [dict get $MN1 left]
draw::span m1 [dict get $MP2 right] [dict get $MP4 left]
draw::span m1 [dict get $MN3 right] [dict get $MN2 left]
set stub_top [lindex [dict get $MN1 left] 1]
foreach x [list $output_x $output_n_x] {
    draw::rect m1 [expr {$x - $column_half}] $stub_bottom [expr {$x + $column_half}] [expr {$stub_top + $line_half}]
}

# Cross-couple the PMOS pair
# Both routes take one lane of the same length and a rise of 1.015 um on Metal2.
set lane_x 0.60
set lane_x_n 1.01
set gate_via [expr {$lower_pmos_gates - $line_half + $reach}]
set mp3_gate [centre_x $MP3 pads]
set mp4_gate [centre_x $MP4 pads]
draw::via1 $output_x $lane_x vertical horizontal
draw::hwire m2 $lane_x [expr {$output_x - $reach}] [expr {$mp4_gate + $half}]
draw::vwire m2 $mp4_gate $lane_x $gate_via
draw::via1 $mp4_gate $gate_via vertical
draw::stretch m1 [gate_pad $MP4] 1.85
draw::via1 $output_n_x [expr {$lane_x_n + $lane_pitch}] vertical horizontal
draw::vwire m2 $output_n_x $lane_x_n [expr {$lane_x_n + $lane_pitch}]
draw::hwire m2 $lane_x_n [expr {$mp3_gate - $half}] [expr {$output_n_x + $reach}]
draw::vwire m2 $mp3_gate $lane_x_n $gate_via
draw::via1 $mp3_gate $gate_via vertical
draw::stretch m1 [gate_pad $MP3] 1.85

# Draw the output pins on the centre tracks
pin::differential X 10 0.0 0.70 output
pin::differential X_N 11 0.91 1.61 output
puts "xor2: outputs drawn"

# Gather the clock on a Metal1 line under the lower NMOS row
# The line is as tall as a via pad, so Q1's drops meet it without a notch.
set clock_line 1.89
set clock_line_width [expr {2 * $flank}]
draw::hwire m1 $clock_line [lindex [gate_pad $MP1] 0] [lindex [gate_pad $MP2] 2] $clock_line_width
foreach device [list $MP1 $MP2] {
    draw::stretch m1 [gate_pad $device] $clock_line
}

# Drop Q1's gate contacts onto the clock line
foreach pad [dict get $MQ1 pads] {
    lassign $pad x1 y1 x2 y2
    draw::rect m1 $x1 [expr {$clock_line - $flank}] $x2 $y2
}

# Lift the clock line to the clock rail
foreach offset {-0.72 0.72} {
    set x [frame::x $offset]
    draw::via1 $x $clock_line horizontal vertical
    draw::vwire m2 $x [expr {$clock_line - $reach}] [expr {$rules::clock_rail_y + $reach}]
    draw::via2 $x $rules::clock_rail_y vertical horizontal
}

# Join the network's inner nodes into blocks
draw::span m1 [dict get $MN1 right] [dict get $MN5 left]
draw::span m1 [dict get $MN6 right] [dict get $MN3 left]
set n1_x [expr {([centre_x $MN1 right] + [centre_x $MN5 left]) / 2.0}]
set n2_x [expr {([centre_x $MN6 right] + [centre_x $MN3 left]) / 2.0}]

# Set the heights of the inner-node vias
# N2 sits $lane_pitch um above N1, as its lane does, so both rises match.
set n1_via 2.80
set n2_via 3.21
set n1_lane 3.06
set n2_lane 3.47

# Take N1 from its block and from MN2 to its lane
set n1_far [frame::x 4.32]
draw::via1 $n1_x $n1_via horizontal vertical
draw::jumper $n1_x [expr {$n1_via - $reach}] [expr {$n1_lane + $reach}]
draw::via2 $n1_x $n1_lane vertical horizontal
lassign [dict get $MN2 right] x1 y1 x2 y2
draw::rect m1 $x1 [expr {$n1_via - $flank}] $n1_far [expr {$n1_via + $flank}]
draw::via1 $n1_far $n1_via horizontal vertical
draw::jumper $n1_far [expr {$n1_via - $reach}] [expr {$n1_lane + $reach}]
draw::via2 $n1_far $n1_lane vertical horizontal
draw::hwire m3 $n1_lane [expr {$n1_x - $reach}] [expr {$n1_far + $reach}]

# Take N2 from its block and from MN4 to its lane
set n2_far [frame::x -4.32]
lassign [dict get $MN6 right] x1 y1 x2 y2
draw::rect m1 [lindex [dict get $MN6 right] 0] $y2 [lindex [dict get $MN3 left] 2] [expr {$n2_via + $flank}]
draw::via1 $n2_x $n2_via horizontal vertical
draw::jumper $n2_x [expr {$n2_via - $reach}] [expr {$n2_lane + $reach}]
draw::via2 $n2_x $n2_lane vertical horizontal
lassign [dict get $MN4 left] x1 y1 x2 y2
draw::stretch m1 [dict get $MN4 left] [expr {$n2_via + $flank}]
draw::rect m1 $n2_far [expr {$n2_via - $flank}] $x2 [expr {$n2_via + $flank}]
draw::via1 $n2_far $n2_via horizontal vertical
draw::jumper $n2_far [expr {$n2_via - $reach}] [expr {$n2_lane + $reach}]
draw::via2 $n2_far $n2_lane vertical horizontal
draw::hwire m3 $n2_lane [expr {$n2_far - $reach}] [expr {$n2_x + $reach}]

# Join the tail: MN5, Q1's upper strip and MN6
set tail_bus 3.25
draw::stretch m1 [dict get $MN5 right] [expr {$tail_bus + $line_half}]
draw::stretch m1 [dict get $MN6 left] [expr {$tail_bus + $line_half}]
draw::hwire m1 $tail_bus [lindex [dict get $MN5 right] 0] [lindex [dict get $MN6 left] 2] $line_width
draw::stretch m1 [dict get $MQ1 top] $tail_bus
puts "xor2: network drawn"

# Take each network gate to Metal2
# The pad grows sideways and down to the 0.09 um2 that Metal1 needs.
foreach device [list $MN4 $MN1 $MN5 $MN6 $MN3 $MN2] {
    set x [centre_x $device pads]
    draw::via1 $x $lower_nmos_gates horizontal
    draw::rect m1 [expr {$x - 0.18}] [expr {$lower_nmos_gates - $reach}] [expr {$x + 0.18}] [expr {$lower_nmos_gates + $flank}]
}

# Join B across the block on Metal3 below the clock rail
set b_lane 1.98
foreach device [list $MN1 $MN3] {
    set x [centre_x $device pads]
    draw::jumper $x [expr {$b_lane - $reach}] [expr {$lower_nmos_gates + $half}] 0.30
    draw::via2 $x $b_lane vertical horizontal
}
draw::hwire m3 $b_lane [expr {[centre_x $MN1 pads] - $reach}] [expr {[centre_x $MN3 pads] + $reach}]
pin::differential B 13 [expr {$b_lane - $reach}] 3.50 input
draw::via2 [pin::track 13] $b_lane vertical horizontal

# Join B_N across the block on Metal3 above the VSS rail
set b_n_lane 4.29
foreach device [list $MN4 $MN2] {
    set x [centre_x $device pads]
    draw::vwire m2 $x [expr {$lower_nmos_gates - $half}] [expr {$b_n_lane + $reach}]
    draw::via2 $x $b_n_lane vertical horizontal
}
draw::hwire m3 $b_n_lane [expr {[centre_x $MN4 pads] - $reach}] [expr {[centre_x $MN2 pads] + $reach}]
pin::differential B_N 12 2.95 [expr {$b_n_lane + $reach}] input
draw::via2 [pin::track 12] $b_n_lane vertical horizontal

# Draw A straight up from its gate
pin::differential A 7 [expr {$lower_nmos_gates - $half}] 3.60 input

# Bring A_N beside A on Metal3
set a_n_lane 3.88
set x [centre_x $MN6 pads]
draw::vwire m2 $x [expr {$lower_nmos_gates - $half}] [expr {$a_n_lane + $reach}]
draw::via2 $x $a_n_lane vertical horizontal
draw::hwire m3 $a_n_lane [expr {[pin::track 8] - $reach}] [expr {$x + $reach}]
pin::differential A_N 8 2.90 [expr {$a_n_lane + $reach}] input
draw::via2 [pin::track 8] $a_n_lane vertical horizontal
puts "xor2: inputs drawn"

# Take D from Q1's lower strip up the centre
set d_x [frame::x 0.0]
set d_via [device::centre_y [dict get $MQ1 bottom]]
draw::via1 $d_x $d_via horizontal
draw::vwire m2 $d_x [expr {$d_via - $half}] [expr {$upper_nmos_gates + $half}]

# Join D to the resets' drains
set d_branch 4.50
draw::span m1 [dict get $MN8 right] [dict get $MN10 left]
set d_block_x [expr {([centre_x $MN8 right] + [centre_x $MN10 left]) / 2.0}]
lassign [dict get $MN8 right] x1 y1 x2 y2
draw::rect m1 $x1 [expr {$d_branch - $reach}] [lindex [dict get $MN10 left] 2] $y1
draw::via1 $d_block_x $d_branch vertical
draw::hwire m2 $d_branch [expr {$d_block_x - $half}] [expr {$d_x + $half}]

# Join D to C1a's gate
# This one via is C1a's only connection to D; its Metal1 pad is widened for area.
draw::via1 $d_x $upper_nmos_gates horizontal
draw::rect m1 [expr {$d_x - $line_width}] [expr {$upper_nmos_gates - $flank}] [expr {$d_x + $line_width}] [expr {$upper_nmos_gates + 0.20}]

# Join E: MN10, MN9 and C1b's gate
set e_lane 6.30
set e_via 4.97
foreach device [list $MN10 $MN9] column {right left} {
    set x [centre_x $device $column]
    draw::stretch m1 [dict get $device $column] [expr {$e_via - 0.27}]
    draw::via1 $x $e_via vertical
    draw::vwire m2 $x [expr {$e_via - $reach}] [expr {$e_lane + $half}]
}
set c1b_gate [centre_x $MC1B pads]
draw::via1 $c1b_gate $upper_nmos_gates horizontal
draw::vwire m2 $c1b_gate [expr {$upper_nmos_gates - $half}] [expr {$e_lane + $half}]
draw::hwire m2 $e_lane [expr {[centre_x $MN10 right] - $half}] [expr {$c1b_gate + $half}]

# Take SEL from MN10's gate down to the select rail
set sel_x $d_block_x
lassign [gate_pad $MN10] x1 y1 x2 y2
draw::rect m1 [expr {$sel_x - $reach}] $y1 $x2 $y2
draw::via1 $sel_x $upper_nmos_gates horizontal
draw::rect m2 [expr {$sel_x - 0.15}] [expr {$rules::select_rail_y - $flank}] \
    [expr {$sel_x + 0.15}] [expr {$upper_nmos_gates + $flank}]
draw::via2 $sel_x $rules::select_rail_y horizontal
puts "xor2: D, E and SEL drawn"

# Bring CLK up to the clock inverter
set clock_x [centre_x $MN7 pads]
draw::via2 $clock_x $rules::clock_rail_y horizontal
draw::vwire m2 $clock_x [expr {$rules::clock_rail_y - $half}] [expr {$upper_nmos_gates + $half}]
draw::via1 $clock_x $upper_nmos_gates horizontal
draw::span m1 [gate_pad $MN7] [gate_pad $MP5]
lassign [gate_pad $MN7] x1 y1 x2 y2
draw::rect poly [expr {$x1 - 0.02}] $y1 [expr {$x2 + 0.02}] [lindex [gate_pad $MP5] 3]

# Join CLK_N of MN7 and MP5 outside the inverter
set clock_n_x [frame::x -3.90]
set mn7_via 4.85
set mp5_via [device::centre_y [dict get $MP5 left]]
foreach device [list $MN7 $MP5] y [list $mn7_via $mp5_via] {
    lassign [dict get $device left] x1 y1 x2 y2
    draw::rect m1 [expr {$clock_n_x - $flank}] [expr {$y - $reach}] $x2 [expr {$y + $reach}]
    draw::stretch m1 [dict get $device left] $y
    draw::via1 $clock_n_x $y vertical
}
draw::vwire m2 $clock_n_x [expr {$mn7_via - $reach}] [expr {$mp5_via + $reach}]

# Run CLK_N over the reset gates
set clock_n_line 5.90
set clock_n_via [frame::x -2.45]
draw::hwire m1 $clock_n_line [expr {$clock_n_via - $reach}] [lindex [gate_pad $MN9] 2] $line_width
foreach device [list $MN8 $MN9] {
    lassign [gate_pad $device] x1 y1 x2 y2
    draw::rect m1 $x1 $y1 $x2 $clock_n_line
}
draw::via1 $clock_n_via $clock_n_line horizontal
draw::hwire m2 $clock_n_line [expr {$clock_n_x - $half}] [expr {$clock_n_via + $reach}]
puts "xor2: clock inverter drawn"

# Strap the two VDD rails inside the block
# The vias sit on the cell edges, as the rails do, so that stacked blocks
# share them instead of placing two vias too close.
set strap_inset 0.30
foreach x [list $strap_inset [expr {$frame::width - $strap_inset}]] {
    draw::via1 $x $vdd_low horizontal vertical
    draw::via1 $x $vdd_high horizontal vertical
    draw::vwire m2 $x $vdd_low $vdd_high
}

# Finish the block
frame::finish
