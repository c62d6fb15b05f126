# dycml_xor2_1 abutment array

# Draw the block first
build::require dycml_xor2_1

# Set the rows: every horizontal pair N|N, N|FN, FN|FN and FN|N occurs
set sequence {N N FN FN N}
set rows 2
set block dycml_xor2_1
lassign [dict get $frame::sizes $block] block_width block_height

# Set the port order: each block's pins with its index, then the shared rails
set ports [list]
for {set index 0} {$index < [llength $sequence] * $rows} {incr index} {
    foreach pin {A A_N B B_N X X_N} {
        lappend ports ${pin}_$index
    }
}
lappend ports CLK SEL VDD VSS

# Start the array with room past the last block for the joining straps
set blocks_sites [expr {round([llength $sequence] * $block_width / $rules::site_width)}]
array::begin dycml_xor2_1_array [expr {$blocks_sites + 3}] $rows
pin::order $ports

# Place the rows, stacked on the shared VDD rail
for {set row 0} {$row < $rows} {incr row} {
    set blocks_end [array::row $block [expr {$row * $block_height}] $sequence]
}

# Label the pins and rails
array::pins
array::rails $rows $blocks_end

# Finish the array
array::finish
