# DyCML load windows

# Load of each kind of input at ss, from the input-load bench
input_load "xor A" 2.13 {bench dycml_xor2_1_inputs row xor2_input_load_a figure a_load_ff corner ss}
input_load "xor B" 4.67 {bench dycml_xor2_1_inputs row xor2_input_load_b figure b_load_ff corner ss}
input_load "buf A" 2.21 {bench dycml_xor2_1_inputs row buf1_input_load_a figure buf_a_load_ff corner ss}

# State the rated 1.75 fF to 2.25 fF as Metal2 wire alone
# One XOR A input fits in it only with less than 1.3 um of wire, and one B
# input does not fit at all.
dycml_cell dycml_xor2_1 {
    outputs {X X_N}
    inputs {A "xor A" A_N "xor A" B "xor B" B_N "xor B"}
    window {drives {} metal2_um {18.8 24.2} load_ff {1.75 2.25}}
}

# State the buffer's window as the XOR's
# One buffer A input fits in it only with less than 0.4 um of wire.
dycml_cell dycml_buf_1 {
    outputs {X X_N}
    inputs {A "buf A" A_N "buf A"}
    window {drives {} metal2_um {18.8 24.2} load_ff {1.75 2.25}}
}
