# DyCML input loads

proc fail {message} {
    puts stderr "dycml_inputs: $message"
    exit 1
}

# List the reference capacitors of the bench deck, in fF
set references {1 2 3 4 6 8 10}

# Read the waveform procedures
source [file join [file dirname [info script]] dycml_waves.tcl]

# Measure the signed swing of every evaluation after the first
# The swing is taken where the driver's clock falls through half the
# supply, as in the other DyCML benches.
proc swings {path} {
    set waves [read_waves $path 5]
    set times [dict get $waves time]
    set clock [dict get $waves 0]
    set half [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
    set found {}
    foreach edges [clock_edges $times $clock] {
        lassign $edges rise fall
        set a [expr {[value_at $times [dict get $waves 1] $rise] > $half}]
        set b [expr {[value_at $times [dict get $waves 2] $rise] > $half}]
        set x [value_at $times [dict get $waves 3] $fall]
        set x_n [value_at $times [dict get $waves 4] $fall]
        lappend found [expr {$a ^ $b ? $x - $x_n : $x_n - $x}]
    }

    # Insist on the four input pairs
    if {[llength $found] != 4} {
        fail "$path holds [llength $found] whole evaluations after the first, not 4"
    }
    return $found
}

# Find the reference capacitance that gives a swing
# The swing goes nearly as one over the load, so its inverse is
# interpolated linearly between the two capacitors that bracket it.
proc equivalent_load {name swing pairs} {
    foreach {load reference} $pairs {
        if {$reference <= 0} {
            fail "the reference swing into $load fF is $reference V, not positive"
        }
    }
    foreach {load0 swing0} [lrange $pairs 0 end-2] {load1 swing1} [lrange $pairs 2 end] {
        if {$load1 eq ""} {
            break
        }
        if {$swing1 >= $swing0} {
            fail "the reference swing does not fall from $load0 fF ($swing0 V) to $load1 fF ($swing1 V)"
        }
    }
    if {$swing <= 0} {
        fail "the worst swing into $name is $swing V, a wrong decision"
    }
    foreach {load0 swing0} [lrange $pairs 0 end-2] {load1 swing1} [lrange $pairs 2 end] {
        if {$load1 eq ""} {
            break
        }
        if {$swing <= $swing0 && $swing >= $swing1} {
            set share [expr {(1.0 / $swing - 1.0 / $swing0) / (1.0 / $swing1 - 1.0 / $swing0)}]
            return [expr {$load0 + $share * ($load1 - $load0)}]
        }
    }
    fail [format "the worst swing into %s, %.6g V, lies outside the references, %.6g V at %s fF to %.6g V at %s fF" \
        $name $swing [lindex $pairs 1] [lindex $pairs 0] [lindex $pairs end] [lindex $pairs end-1]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Take the lowest of the four swings into each reference
# The cases below take their lowest swing too, so both sides of the
# comparison are the worst input pair of their run.
if {[llength $argv] != 0} {
    fail "takes no arguments, and reads its files from SIGNOFF_DIR"
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set pairs {}
foreach load $references {
    puts "dycml_inputs: reading inputs_ref_${load}f"
    set worst [tcl::mathfunc::min {*}[swings [file join $folder inputs_ref_${load}f.txt]]]
    figure inputs_ref_swing_${load}f $worst
    lappend pairs $load $worst
}

# Turn the lowest swing into each kind of input into a load
# The kinds are the XOR's A and B pairs and the buffer's A pair.
foreach {kind pair} {a "the XOR's A pair" b "the XOR's B pair" buf_a "the buffer's A pair"} {
    puts "dycml_inputs: reading inputs_case_$kind"
    set worst [tcl::mathfunc::min {*}[swings [file join $folder inputs_case_$kind.txt]]]
    figure inputs_${kind}_swing $worst
    figure ${kind}_load_ff [equivalent_load $pair $worst $pairs]
}

# Record the lowest swing into the nets with wire
# These swings are kept as they are, wrong decisions included, because
# they are recorded figures and no load is read from them.
foreach net {a_wire b_wire demo} {
    puts "dycml_inputs: reading inputs_case_$net"
    set worst [tcl::mathfunc::min {*}[swings [file join $folder inputs_case_$net.txt]]]
    figure inputs_${net}_swing $worst
}
