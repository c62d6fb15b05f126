# dycml_buf_1 layout

# Set the sizes of the network, Q1, C1a and the tail capacitor
# Each size is a width and a length in um and a count of fingers. The
# shared devices take the sizes in layout/dycml.tcl. MQ1 and MC1A lie on
# their side, so their widths run along x.
set sizes {
    MN1  0.50 0.26 1
    MN2  0.50 0.26 1
    MQ1  1.00 0.26 1
    MC1A 0.15 0.13 1
    MCT  0.50 0.40 1
}

# Start the block with the kit's DyCML rows and columns
dycml::begin dycml_buf_1 $sizes {A A_N X X_N CLK SEL VDD VSS}
namespace import ::dycml::*
dycml::share {*}$dycml::shared

# Place the latch and tie it to VDD
set latch [dycml::latch]

# Place the network, one pair on a strip of shared diffusion
# Its columns from left to right are X TAIL X_N. The pair sits where the
# XOR's lower level sits, so that its inputs take the same wiring.
set network_pitch [device::pitch sg13_lv_nmos [size MN1 width] [size MN1 length]]
set MN1 [place MN1 sg13_lv_nmos none -x [at [expr {-0.5 * $network_pitch}]] -y $network_row]
set MN2 [place MN2 sg13_lv_nmos none -x [at [expr {0.5 * $network_pitch}]] -y $network_row]

# Place the tail capacitor right of the network
# Its channel is on TAIL and its gate on VDD, like C1a's. TAIL is
# precharged through the network, and the charge that this capacitor gives
# D at the start of evaluation no longer comes from the falling output. It
# stands in for the XOR's inner nodes, without which the single pair's
# swing at the 0.4 V setting lies above the band at tt.
set tail_cap_cell [device::generate sg13_lv_nmos [size MCT width] [size MCT length] 1 top]
lassign [dict get $device::shapes $tail_cap_cell diffusion] x1 y1 x2 y2
set tail_cap_left [expr {[lindex [dict get $MN2 diffusion] 2] + $rules::active_space + 0.05}]
set MCT [place MCT sg13_lv_nmos top -x [expr {$tail_cap_left + ($x2 - $x1) / 2.0}] -y $network_row]

# Place Q1 on its side below the network
set MQ1 [dycml::q1]
puts "buf1: core placed"

# Draw X and X_N, the mirror image one row lower
dycml::output [dict get $latch MP4] [at -0.115] $output_row [dict get $latch MP1] right $MN1 left
dycml::output [dict get $latch MP3] [at 0.115] $output_n_row [dict get $latch MP2] left $MN2 right

# Fill the notch between MP3's contact pad and MN2's drain column
# The pad reaches 0.025 um below X_N's row, 0.175 um from the column.
draw::rect m1 [expr {[at 0.115] + $pad_half}] [expr {$output_n_row - 0.105}] \
    [expr {[column_x $MN2 right] - $line_half}] [expr {$output_n_row - $line_half}]

# Draw the output pins
dycml::output_pins
puts "buf1: latch drawn"

# Take the latch's clock gates to the CLK_I lane
dycml::latch_clock $latch

# Contact the network gates below the strip
# A_N drops straight down on track 12, and A's drop stands right of the
# tail, as the XOR's A and A_N do.
set a_n_drop [dycml::gate_drop $MN1 -0.50 -0.72 vertical]
set a_drop [dycml::gate_drop $MN2 0.50 0.54 vertical]

# Take TAIL down the centre line to Q1's upper row
dycml::tail $MQ1 $MN1 right

# Join the tail capacitor's columns to TAIL
# A Metal1 block joins the two columns below the device, and a Metal2 lane
# takes the left column to TAIL where the XOR's N2 lane runs, over X_N's
# column. The lane stops short of the CLK_I riser.
set tail_x [at 0.0]
set cap_left_x [column_x $MCT left]
set cap_right_x [column_x $MCT right]
lassign [dict get $MCT left] x1 y1 x2 y2
lassign [dict get $MCT right] right_x1 right_y1 right_x2 right_y2
draw::rect m1 $x1 [expr {$y1 - 0.23}] $right_x2 $y1
draw::via1 $tail_x $lower_lane vertical
draw::via1 $cap_left_x $lower_lane vertical
draw::hwire m2 $lower_lane [expr {$tail_x - $reach}] [expr {$cap_left_x + $reach}]

# Tie the tail capacitor's gate to the upper VDD rail
lassign [lindex [dict get $MCT pads] 0] x1 y1 x2 y2
draw::vwire m1 [expr {($x1 + $x2) / 2.0}] $y1 $vdd_high $line_width
puts "buf1: network drawn"

# Draw the input pins
# A comes from its drop under the tail and A_N's foot. Both pins reach
# up to the height of A_N's via.
set pin_top [expr {$upright_via_row + $reach}]
dycml::tail_pair A_N $pin_top A $a_drop $pin_top
puts "buf1: inputs drawn"

# Draw the C1 bank, the resets and the switch left of Q1
dycml::c1_bank $MQ1
puts "buf1: C1 bank drawn"

# Draw the clock inverters right of Q1
dycml::clocks $MQ1
puts "buf1: clocks drawn"

# Strap the two VDD rails at the left edge
dycml::vdd_strap

# Finish the block
frame::finish
