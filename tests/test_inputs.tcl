# Tests of the input-load figures

source [file join tests cases waves.tcl]
set inputs_script [file join benches dycml_inputs.tcl]
set inputs_scratch [file join build tests inputs run]
set inputs_clean_folder [file join build tests inputs clean]
file delete -force [file dirname $inputs_scratch]
file mkdir $inputs_scratch $inputs_clean_folder

# Write the bench's files at 50 MHz with one swing a cycle for each
# A slow restore keeps the outputs flat around the clock's falling edge,
# so the script reads back the swings that were written.
proc inputs_write {folder swings} {
    set saved $waves::period
    set waves::period 20e-9
    dict for {name cycles} $swings {
        set cases {}
        foreach swing $cycles {
            set right [expr {$swing >= 0}]
            lappend cases [list [expr {abs($swing)}] 1e-9 0.0 10e-9 $right]
        }
        waves::write [file join $folder inputs_$name.txt] $cases
    }
    set waves::period $saved
}

# Lay out the clean set with some files changed
proc inputs_case {{changes {}}} {
    global inputs_scratch inputs_clean_folder
    foreach path [glob -nocomplain -directory $inputs_scratch *] {
        file delete $path
    }
    foreach path [glob -directory $inputs_clean_folder *.txt] {
        file copy $path $inputs_scratch
    }
    inputs_write $inputs_scratch $changes
}

# Return the swings of a clean run, one reference per dict entry
proc inputs_clean {} {
    set swings [dict create]
    foreach {load swing} {1 0.50 2 0.46 3 0.42 4 0.36 6 0.28 8 0.23 10 0.20} {
        dict set swings ref_${load}f [list $swing $swing $swing $swing]
    }
    dict set swings case_a {0.45 0.45 0.45 0.45}
    dict set swings case_b {0.30 0.30 0.30 0.30}
    dict set swings case_buf_a {0.44 0.44 0.44 0.44}
    dict set swings case_a_wire {0.40 0.40 0.40 0.40}
    dict set swings case_b_wire {0.27 0.27 0.27 0.27}
    dict set swings case_demo {0.18 0.18 0.18 0.18}
    return $swings
}

# Run the script and return its exit code and output
proc inputs_run {args} {
    global inputs_script inputs_scratch env
    set env(SIGNOFF_DIR) $inputs_scratch
    set code [catch {exec tclsh $inputs_script {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $code $output]
}

proc inputs_value {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

# Interpolate the inverse swing by hand
proc inputs_expected {swing load0 swing0 load1 swing1} {
    expr {$load0 + ($load1 - $load0) * (1.0 / $swing - 1.0 / $swing0) / (1.0 / $swing1 - 1.0 / $swing0)}
}

proc inputs_near {value expected {tolerance 1e-3}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# Run a clean set
puts "  writing a clean set of waveforms"
inputs_write $inputs_clean_folder [inputs_clean]
inputs_case
lassign [inputs_run] code output
check "a clean run exits 0" {$code == 0} $output
set a_load [inputs_value $output a_load_ff]
set b_load [inputs_value $output b_load_ff]
check "the A load interpolates the inverse swing between 2 fF and 3 fF" {[inputs_near $a_load [inputs_expected 0.45 2 0.46 3 0.42] 0.01]} $a_load
check "the B load interpolates between 4 fF and 6 fF" {[inputs_near $b_load [inputs_expected 0.30 4 0.36 6 0.28] 0.01]} $b_load
set buffer_load [inputs_value $output buf_a_load_ff]
check "the buffer's A load interpolates between 2 fF and 3 fF" {[inputs_near $buffer_load [inputs_expected 0.44 2 0.46 3 0.42] 0.01]} $buffer_load
check "the swings it used are printed" {[inputs_near [inputs_value $output inputs_a_swing] 0.45] && [inputs_near [inputs_value $output inputs_ref_swing_3f] 0.42]} $output
inputs_case {case_a {0.42 0.42 0.42 0.42}}
lassign [inputs_run] code output
check "a swing equal to the 3 fF reference gives 3 fF" {$code == 0 && [inputs_near [inputs_value $output a_load_ff] 3.0 0.01]} $output

# Take the lowest case swing in either order
foreach {order cycles} {first {0.40 0.45 0.45 0.45} last {0.45 0.45 0.45 0.40}} {
    inputs_case [list case_a $cycles]
    lassign [inputs_run] code output
    check "the lowest case swing is taken when it comes $order" {[inputs_near [inputs_value $output inputs_a_swing] 0.40] && [inputs_near [inputs_value $output a_load_ff] [inputs_expected 0.40 3 0.42 4 0.36] 0.01]} $output
}

# Take the lowest reference swing in either order
foreach {order cycles} {first {0.44 0.46 0.46 0.46} last {0.46 0.46 0.46 0.44}} {
    inputs_case [list ref_2f $cycles]
    lassign [inputs_run] code output
    check "the lowest reference swing is taken when it comes $order" {[inputs_near [inputs_value $output inputs_ref_swing_2f] 0.44] && [inputs_near [inputs_value $output a_load_ff] [inputs_expected 0.45 1 0.50 2 0.44] 0.01]} $output
}

# Try each end of the references
inputs_case {case_a {0.498 0.498 0.498 0.498}}
lassign [inputs_run] code output
check "a swing just below the 1 fF reference interpolates" {$code == 0 && [inputs_near [inputs_value $output a_load_ff] [inputs_expected 0.498 1 0.50 2 0.46] 0.01]} $output
inputs_case {case_a {0.502 0.502 0.502 0.502}}
lassign [inputs_run] code output
check "a swing just above the 1 fF reference fails" {$code != 0 && [string match "*outside the references*" $output] && [inputs_value $output a_load_ff] eq ""} $output
inputs_case {case_b {0.202 0.202 0.202 0.202}}
lassign [inputs_run] code output
check "a swing just above the 10 fF reference interpolates" {$code == 0 && [inputs_near [inputs_value $output b_load_ff] [inputs_expected 0.202 8 0.23 10 0.20] 0.02]} $output
inputs_case {case_b {0.198 0.198 0.198 0.198}}
lassign [inputs_run] code output
check "a swing just below the 10 fF reference fails" {$code != 0 && [string match "*outside the references*" $output] && [inputs_value $output b_load_ff] eq ""} $output

# Break the order of the references and the decision
inputs_case {ref_4f {0.43 0.43 0.43 0.43}}
lassign [inputs_run] code output
check "references that rise with load fail" {$code != 0 && [string match "*does not fall*" $output]} $output
inputs_case {case_b {0.30 -0.30 0.30 0.30}}
lassign [inputs_run] code output
check "a wrong decision into an input fails" {$code != 0 && [string match "*wrong decision*" $output]} $output

# Fail a missing buffer case
inputs_case
file delete [file join $inputs_scratch inputs_case_buf_a.txt]
lassign [inputs_run] code output
check "a missing buffer case fails" {$code != 0 && [string match "*no waveform file*" $output]} $output

# Record the nets with wire, wrong decisions included
inputs_case
lassign [inputs_run] code output
check "the demonstrator net's swing is recorded" {$code == 0 && [inputs_near [inputs_value $output inputs_demo_swing] 0.18]} $output
foreach {order cycles} {first {0.15 0.18 0.18 0.18} last {0.18 0.18 0.18 0.15}} {
    inputs_case [list case_demo $cycles]
    lassign [inputs_run] code output
    check "the lowest demonstrator swing is taken when it comes $order" {$code == 0 && [inputs_near [inputs_value $output inputs_demo_swing] 0.15]} $output
}
inputs_case {case_b_wire {0.27 -0.05 0.27 0.27}}
lassign [inputs_run] code output
check "a wrong decision into a net with wire is recorded as it is" {$code == 0 && [inputs_near [inputs_value $output inputs_b_wire_swing] -0.05]} $output
inputs_case
file delete [file join $inputs_scratch inputs_case_demo.txt]
lassign [inputs_run] code output
check "a missing demonstrator case fails" {$code != 0 && [string match "*no waveform file*" $output]} $output
inputs_case
file copy -force [file join tests cases garbled_wave.txt] [file join $inputs_scratch inputs_case_a_wire.txt]
lassign [inputs_run] code output
check "a garbled case with wire fails" {$code != 0 && [inputs_value $output inputs_a_wire_swing] eq ""} $output

# Shorten, remove, garble and empty the files
inputs_case {case_a {0.45 0.45 0.45}}
lassign [inputs_run] code output
check "three evaluations instead of four fail" {$code != 0 && [string match "*not 4*" $output]} $output
inputs_case
file delete [file join $inputs_scratch inputs_ref_6f.txt]
lassign [inputs_run] code output
check "a missing reference fails" {$code != 0 && [string match "*no waveform file*" $output]} $output
inputs_case
file copy -force [file join tests cases garbled_wave.txt] [file join $inputs_scratch inputs_case_b.txt]
lassign [inputs_run] code output
check "a garbled case fails" {$code != 0 && [inputs_value $output b_load_ff] eq ""} $output
close [open [file join $inputs_scratch inputs_case_b.txt] w]
lassign [inputs_run] code output
check "an empty case fails" {$code != 0 && [inputs_value $output b_load_ff] eq ""} $output
inputs_case
lassign [inputs_run inputs_case_a] code output
check "an argument fails" {$code != 0} $output
