# Input load against a hand calculation

set hand_out [file normalize [file join build tests inputs_hand]]
set hand_run [file join $hand_out spec dycml_xor2_1_inputs ss]
set hand_models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
file delete -force $hand_out

# The gate-area figure stood for the charge over a 0.4 V step, which is
# simulated too. They agreed in the first drawing only because the pin's
# wiring made up for a channel that is partly formed over the step. The
# redrawn pin has less wiring, and that comparison is a listed miss. The
# bench adds the fall of the input device's drain while both gates
# evaluate. Its A load at ss was 1.25 times the gate-area figure in the
# first drawing and is 1.10 times in the redrawn one, and the check still
# holds it within a quarter of 1.25.
set hand_ratio 1.25
set hand_tolerance 0.25

# Read a whole file
proc hand_read {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Sum W times L of the devices that a pin gates, in um2
proc hand_gate_area {netlist pin} {
    set area 0.0
    set count 0
    set inside 0
    foreach line [split [hand_read $netlist] "\n"] {
        if {[regexp -nocase {^\.subckt\s+dycml_xor2_1\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> drain gate source body model]} {
            continue
        }
        if {$gate ne $pin} {
            continue
        }
        if {$model ne "sg13_lv_nmos" || ![regexp {\sw=([0-9.]+)u\s} $line -> width] || ![regexp {\sl=([0-9.]+)u\s} $line -> length]} {
            error "can't read the device on $pin: $line"
        }
        set area [expr {$area + $width * $length}]
        incr count
    }
    if {$count == 0} {
        error "no device in $netlist has its gate on $pin"
    }
    return [list $area $count]
}

# Take the oxide capacitance of sg13_lv_nmos at a corner, in fF/um2
proc hand_oxide {models corner} {
    set parameters [hand_read [file join $models sg13g2_moslv_parm.lib]]
    set values [lsort -unique [lmap {whole value} [regexp -all -inline {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'} $parameters] {set value}]]
    if {[llength $values] != 1} {
        error "sg13g2_moslv_parm.lib gives [llength $values] oxide thicknesses for sg13_lv_nmos"
    }
    if {![regexp {epsroxo\s*=\s*([0-9.]+)} $parameters -> permittivity]} {
        error "sg13g2_moslv_parm.lib gives no epsroxo"
    }
    set corners [hand_read [file join $models cornerMOSlv.lib]]
    if {![regexp -nocase "\\.LIB\\s+$corner\\s(.*?)\\.ENDL" $corners -> section]
        || ![regexp {sg13g2_lv_nmos_toxo\s*=\s*([0-9.]+)} $section -> factor]} {
        error "cornerMOSlv.lib gives no oxide factor for $corner"
    }
    set thickness [expr {[lindex $values 0] * $factor}]
    return [expr {$permittivity * 8.8541878e-12 / $thickness * 1e3}]
}

# Run the bench at ss as signoff does
puts "  running the input-load bench at ss"
set code [catch {exec signoff sim signoff/dycml.toml dycml_xor2_1_inputs --corner ss --samples 0 --out $hand_out 2>@1} log]
check "signoff runs the input-load bench at ss" {$code == 0 && [file exists [file join $hand_run inputs_case_a.txt]]} [string range $log end-400 end]
set code [catch {exec env SIGNOFF_DIR=$hand_run tclsh [file join benches dycml_inputs.tcl] 2>@1} output]
set a_load ""
regexp -line {^a_load_ff = (\S+)$} $output -> a_load
check "the bench gives an A load" {$code == 0 && [string is double -strict $a_load]} $output

# Work out the gate-area load of A by hand
set hand_ff ""
set devices 0
set code [catch {
    lassign [hand_gate_area [file join $hand_run cells.spice] A] area devices
    regexp -line {^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)} [hand_read [file join $hand_run run.sp]] -> corner
    set oxide [hand_oxide $hand_models $corner]
    set hand_ff [expr {$oxide * $area}]
} message]
if {$code == 0} {
    puts [format "  hand: %d device, W*L %.4f um2, Cox %.2f fF/um2 at %s, %.3f fF" $devices $area $oxide $corner $hand_ff]
}
check "the hand calculation reads the netlist and the kit" {$code == 0 && $hand_ff > 0} $message

# Measure the charge over a step on the same netlist
set step_ff ""
if {[file exists [file join $hand_run run.sp]] && [file exists [file join $hand_run cells.spice]]} {
    set step_folder [file join $hand_out step]
    file mkdir $step_folder
    set header [hand_read [file join $hand_run run.sp]]
    set cut [string first ".include cells.spice" $header]
    set deck [open [file join $step_folder run.sp] w]
    puts $deck [string range $header 0 [expr {$cut + [string length ".include cells.spice"]}]]
    puts $deck [hand_read [file join tests cases inputs_step.sp]]
    close $deck
    file copy -force [file join $hand_run cells.spice] $step_folder
    puts "  simulating a 0.4 V step into A"
    set code [catch {exec env SPICE_USERINIT_DIR=[file join $hand_out spice] sh -c "cd $step_folder && ngspice -b run.sp" 2>@1} log]
    regexp -line {^step_ff\s*=\s*(\S+)} $log -> step_ff
    check "the step run gives a charge" {$cut > 0 && $code == 0 && [string is double -strict $step_ff]} [string range $log end-400 end]
} else {
    check "the step run has the bench's deck and netlist" {0} $hand_run
}

# Compare the three within a quarter, which a factor of 2 would break
if {[string is double -strict $a_load] && [string is double -strict $hand_ff] && [string is double -strict $step_ff] && $hand_ff > 0} {
    set step_ratio [expr {$step_ff / $hand_ff}]
    set load_ratio [expr {$a_load / $hand_ff}]
    puts [format "  A: gate area %.3f fF, charge over the step %.3f fF (%.2f), bench %.3f fF (%.2f of the gate area, %.2f of the step)" \
        $hand_ff $step_ff $step_ratio $a_load $load_ratio [expr {$a_load / $step_ff}]]
    listed_miss "the charge over a step is within 25% of the gate area's" {abs($step_ratio - 1.0) <= $hand_tolerance} \
        "the redrawn A pin has 0.38 fF less wiring, and the step's charge fell below the gate area's" $step_ratio
    check "the bench's A load is $hand_ratio times the gate area's within 25%" {abs($load_ratio / $hand_ratio - 1.0) <= $hand_tolerance} $load_ratio
} else {
    check "the hand comparison has its three figures" {0} "$hand_ff $step_ff $a_load"
}

# Compare the demonstrator net's 0.4 V swing between its two benches
# The demonstrator-net bench repeats the input-load bench's demonstrator
# case at the 0.4 V setting, so the two simulations must agree.
set demo_inputs ""
regexp -line {^inputs_demo_swing = (\S+)$} $output -> demo_inputs
set demo_out [file join $hand_out demo_net]
puts "  running the demonstrator-net bench at ss"
set code [catch {exec signoff sim signoff/dycml.toml dycml_xor2_1_demo_net --corner ss --samples 0 --out $demo_out 2>@1} log]
set demo_run [file join $demo_out spec dycml_xor2_1_demo_net ss]
set demo_net ""
if {$code == 0} {
    set code [catch {exec env SIGNOFF_DIR=$demo_run tclsh [file join benches dycml_figures.tcl] input_0v4_demo 2>@1} figures]
    set values [lmap {whole value} [regexp -all -line -inline {^input_demo_swing_0v4 = (\S+)$} $figures] {set value}]
    if {$code == 0 && [llength $values] == 4} {
        set demo_net [tcl::mathfunc::min {*}$values]
    }
}
check "the demonstrator-net bench gives four 0.4 V swings" {[string is double -strict $demo_net]} [string range $log end-400 end]
if {[string is double -strict $demo_net] && [string is double -strict $demo_inputs]} {
    puts [format "  demonstrator net at ss: %.4f V in the input-load bench, %.4f V in its own" $demo_inputs $demo_net]
}
check "the two benches agree on the demonstrator net within 2 mV" {[string is double -strict $demo_net] && [string is double -strict $demo_inputs] && abs($demo_net - $demo_inputs) <= 0.002} "$demo_inputs $demo_net"
