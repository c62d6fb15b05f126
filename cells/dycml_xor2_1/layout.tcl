# dycml_xor2_1 layout

# Set the sizes of the network, Q1 and C1a: width and length in um, fingers
# The shared devices take the sizes in layout/dycml.tcl. MQ1 and MC1A lie
# on their side, so their widths run along x.
set sizes {
    MN1  0.50 0.26 1
    MN2  0.50 0.26 1
    MN3  0.50 0.26 1
    MN4  0.50 0.26 1
    MN5  0.50 0.26 1
    MN6  0.50 0.26 1
    MQ1  1.00 0.26 1
    MC1A 0.39 0.13 1
}

# Start the block with the kit's DyCML rows and columns
dycml::begin dycml_xor2_1 $sizes {A A_N B B_N X X_N CLK SEL VDD VSS}
namespace import ::dycml::*
dycml::share {*}$dycml::shared

# Set the foot of B's and B_N's pins
# They stop 0.21 um above the CLK_I lane. A's and A_N's feet are those of
# the kit's input pair next to the tail.
set b_pin_foot 2.87

# Name the network's pitch
set network_pitch [device::pitch sg13_lv_nmos [size MN1 width] [size MN1 length]]

# Place the latch and tie it to VDD
set latch [dycml::latch]

# Place the network on one strip of shared diffusion
# Its columns from left to right are N2 X N1 TAIL N2 X_N N1.
set network_names {MN4 MN1 MN5 MN6 MN3 MN2}
foreach name $network_names offset {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set $name [place $name sg13_lv_nmos none -x [at [expr {$offset * $network_pitch}]] -y $network_row]
}

# Place Q1 on its side below the network
set MQ1 [dycml::q1]
puts "xor2: core placed"

# Draw X and X_N, the mirror image one row lower
dycml::output [dict get $latch MP4] [at -0.115] $output_row [dict get $latch MP1] right $MN4 right
dycml::output [dict get $latch MP3] [at 0.115] $output_n_row [dict get $latch MP2] left $MN2 left

# Draw the output pins
dycml::output_pins
puts "xor2: latch drawn"

# Take the latch's clock gates to the CLK_I lane
dycml::latch_clock $latch

# Contact the network gates below the strip
# A drops straight down on track 12, which leaves TAIL a straight path down
# the centre line and keeps A out of the lower half. A_N's drop stands 0.18
# um inside the mirror of A's, where its turn under the tail keeps 0.21 um
# from the CLK_I lane. Their vias stand upright to clear B's contacts. B
# drops apart from A and B_N, and B_N lands on the pin tracks beside the
# strip ends.
set gate_x [dict create MN4 -1.60 MN1 -1.10 MN5 -0.50 MN6 0.50 MN3 1.10 MN2 1.60]
set drop_x [dict create MN4 -1.68 MN1 -1.175 MN5 -0.72 MN6 0.54 MN3 1.175 MN2 1.68]
set via_pad [dict create MN4 horizontal MN1 horizontal MN5 vertical MN6 vertical MN3 horizontal MN2 horizontal]
foreach name $network_names {
    dict set drop_x $name [dycml::gate_drop [set $name] [dict get $gate_x $name] \
        [dict get $drop_x $name] [dict get $via_pad $name]]
}

# Join N2 and N1 on two Metal2 lanes over the diffusion
# The nodes interleave along the strip and pass each other over its middle,
# N2 on the lower lane and N1 on the upper. Each steps to the other lane
# past the middle, so each runs on both lanes and the pair is mirrored
# about the centre line.
set lane_step 1.095
set half $rules::metal2_half
foreach {first first_side first_lane second second_side second_lane step} [list \
    $MN4 left $upper_lane $MN6 right $lower_lane [at -$lane_step] \
    $MN5 left $upper_lane $MN2 right $lower_lane [at $lane_step]] {
    set x1 [column_x $first $first_side]
    set x2 [column_x $second $second_side]
    draw::stretch m1 [dict get $first $first_side] $first_lane
    draw::stretch m1 [dict get $second $second_side] $second_lane
    draw::via1 $x1 $first_lane horizontal
    draw::via1 $x2 $second_lane horizontal
    draw::hwire m2 $first_lane [expr {$x1 - $reach}] [expr {$step + $half}]
    draw::vwire m2 $step [expr {$lower_lane - $half}] [expr {$upper_lane + $half}]
    draw::hwire m2 $second_lane [expr {$step - $half}] [expr {$x2 + $reach}]
}

# Run N2's lane on toward the CLK_I stub left of the network
# N1's lane ends about as near to the CLK_I riser on the right.
set n2_end [expr {[column_x $MN4 left] - $reach}]
draw::hwire m2 $upper_lane [expr {$n2_end - 0.34}] $n2_end
puts "xor2: network drawn"

# Take TAIL down the centre line to Q1's upper row
dycml::tail $MQ1 $MN5 right

# Widen TAIL's column under N1's lane
# N2's lane passes low over the tail's via; the plate gives N1 the same
# view. It stops short of X_N's pin on the right.
draw::rect m1 [at -0.28] 5.10 [at 0.12] [expr {$upper_lane + 0.06}]

# Set the lanes of the inputs below the network
# B and B_N share two Metal3 lanes and cross on the centre line, so that
# each runs half its length on either lane and sees the same of the rails.
# Each lane ends at its last drop, which leaves the Metal3 over B_N's pin
# free up to B_N's own lane.
set b_high_lane $gate_row
set b_low_lane [expr {$gate_row - 0.42}]
set lane_left [expr {[dict get $drop_x MN4] - $reach}]
set lane_right [expr {[dict get $drop_x MN2] + $reach}]
set twist_right [at 0.46]
set twist_left [at -0.46]

# Widen B's left via on the high lane to Metal2's area
# It keeps 0.21 um from A's drop on its right.
set b_via_x [dict get $drop_x MN1]
set b_via_bottom [expr {$b_high_lane - 0.24}]
draw::rect m2 [expr {$b_via_x - 0.16}] $b_via_bottom [expr {$b_via_x + 0.145}] [expr {$b_high_lane + 0.24}]

# Draw the first input's pins, A on its drop and A_N on the next track
# A_N's pin stops below B's left via, and A's drop stops above Q1, so
# that no part of A passes over D.
# A_N comes from its drop under the tail and A's foot.
set a_pin_top [expr {$upright_via_row + $reach}]
set a_n_pin_top [expr {$b_via_bottom - $rules::metal2_space}]
dycml::tail_pair A $a_pin_top A_N [dict get $drop_x MN6] $a_n_pin_top

# Drop B and B_N to their lanes
# B takes the high lane on the left and the low lane on the right; B_N
# takes the other two halves. The right drops are the pins.
foreach {name lane} [list MN1 $b_high_lane MN3 $b_low_lane MN4 $b_low_lane MN2 $b_high_lane] {
    set x [dict get $drop_x $name]
    draw::vwire m2 $x [expr {$lane - $reach}] $gate_row
    draw::via2 $x $lane vertical horizontal
}
pin::differential B 16 $b_pin_foot [expr {$gate_row + $reach}] input
pin::differential B_N 17 $b_pin_foot [expr {$gate_row + $reach}] input

# Run B's halves on Metal3, joined across the lanes on the centre line
draw::hwire m3 $b_high_lane $lane_left [expr {$centre + $half}]
draw::vwire m3 $centre [expr {$b_low_lane - $half}] [expr {$b_high_lane + $half}]
draw::hwire m3 $b_low_lane [expr {$centre - $half}] [expr {[dict get $drop_x MN3] + $reach}]

# Run B_N's halves on Metal3, joined over B's crossing on Metal4
draw::hwire m3 $b_low_lane $lane_left $twist_left
draw::hwire m3 $b_high_lane $twist_right $lane_right
draw::via via3 m3 m4 $twist_left $b_low_lane horizontal horizontal
draw::via via3 m3 m4 $twist_right $b_high_lane horizontal horizontal
draw::hwire m4 $b_low_lane [expr {$twist_left - $reach}] [expr {$centre + $half}]
draw::vwire m4 $centre [expr {$b_low_lane - $half}] [expr {$b_high_lane + $half}]
draw::hwire m4 $b_high_lane [expr {$centre - $half}] [expr {$twist_right + $reach}]

# Widen B_N's low lane down over A's drop
# A's drop has B's via beside it on Metal2; the skirt gives it B_N above.
draw::rect m3 [at -1.08] 3.71 $twist_left [expr {$b_low_lane + $half}]

# Shield B_N's pin from the CLK_I riser with VSS
# B_N's pin stands between B's and the riser, and would see CLK_I alone.
set riser_shield_x [expr {$clock_i_outer - 0.42}]
draw::via1 $riser_shield_x $vss vertical
draw::vwire m2 $riser_shield_x 3.55 4.55
puts "xor2: inputs drawn"

# Draw the C1 bank, the resets and the switch left of Q1
dycml::c1_bank $MQ1
puts "xor2: C1 bank drawn"

# Draw the clock inverters right of Q1
dycml::clocks $MQ1
puts "xor2: clocks drawn"

# Strap the two VDD rails at the left edge
dycml::vdd_strap

# Finish the block
frame::finish
