# Load windows of the load-window test cases

# Keep the first drawing's loads
# This copy of the kit's data file keeps the input loads and the window of
# the first drawing of dycml_xor2_1, which the hand-written block case and
# its pending rows were worked out with.

# Load of each kind of input at ss, from the input-load bench
input_load "xor A" 2.38 {bench dycml_xor2_1_inputs row xor2_input_load_a figure a_load_ff corner ss}
input_load "xor B" 4.61 {bench dycml_xor2_1_inputs row xor2_input_load_b figure b_load_ff corner ss}

# The rated 1.75 fF to 2.25 fF is lighter than one input of either kind, so
# the window holds Metal2 wire alone.
dycml_cell dycml_xor2_1 {
    outputs {X X_N}
    inputs {A "xor A" A_N "xor A" B "xor B" B_N "xor B"}
    window {drives {} metal2_um {18.8 24.2} load_ff {1.75 2.25}}
}
