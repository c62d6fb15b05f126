# dycml_mixed_array abutment array

# Draw the blocks first
build::require dycml_xor2_1
build::require dycml_buf_1

# Set the rows: the XOR and the buffer meet in every horizontal pair N|N,
# N|FN, FN|FN and FN|N, in both orders, and stand above each other
set sequences {
    {{dycml_xor2_1 N} {dycml_buf_1 N} {dycml_xor2_1 FN} {dycml_buf_1 FN} {dycml_xor2_1 N} {dycml_buf_1 FN} {dycml_xor2_1 FN} {dycml_buf_1 N} {dycml_xor2_1 N}}
    {{dycml_buf_1 N} {dycml_xor2_1 N} {dycml_buf_1 FN} {dycml_xor2_1 FN} {dycml_buf_1 N} {dycml_xor2_1 FN} {dycml_buf_1 FN} {dycml_xor2_1 N} {dycml_buf_1 N}}
}
set rows [llength $sequences]
lassign [dict get $frame::sizes dycml_xor2_1] block_width block_height

# Set the port order: each block's pins with its index, then the shared rails
set block_pins {dycml_xor2_1 {A A_N B B_N X X_N} dycml_buf_1 {A A_N X X_N}}
set ports [list]
set index 0
foreach sequence $sequences {
    foreach entry $sequence {
        foreach pin [dict get $block_pins [lindex $entry 0]] {
            lappend ports ${pin}_$index
        }
        incr index
    }
}
lappend ports CLK SEL VDD VSS

# Start the array with room past the last block for the joining straps
set blocks_sites [expr {round([llength [lindex $sequences 0]] * $block_width / $rules::site_width)}]
array::begin dycml_mixed_array [expr {$blocks_sites + 3}] $rows
pin::order $ports

# Place the rows, stacked on the shared VDD rail
set row 0
foreach sequence $sequences {
    set blocks_end [array::row {} [expr {$row * $block_height}] $sequence]
    incr row
}

# Label the pins and rails
array::pins
array::rails $rows $blocks_end

# Finish the array
array::finish
