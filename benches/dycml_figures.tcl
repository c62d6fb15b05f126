# DyCML bench figures

proc fail {message} {
    puts stderr "dycml_figures: $message"
    exit 1
}

# Read the waveform procedures
source [file join [file dirname [info script]] dycml_waves.tcl]

# Measure every evaluation after the first
proc evaluations {waves} {
    set times [dict get $waves time]
    set clock [dict get $waves 0]
    set supply [tcl::mathfunc::max {*}$clock]
    set half [expr {$supply / 2.0}]
    set results {}
    foreach edges [clock_edges $times $clock] {
        lassign $edges rise fall

        # Decide the expected rail from the data at the clock edge
        set a [expr {[value_at $times [dict get $waves 1] $rise] > $half}]
        set b [expr {[value_at $times [dict get $waves 2] $rise] > $half}]
        set expected [expr {$a ^ $b}]
        set x [value_at $times [dict get $waves 3] $fall]
        set x_n [value_at $times [dict get $waves 4] $fall]
        if {$expected} {
            set swing [expr {$x - $x_n}]
            set high_column 3
        } else {
            set swing [expr {$x_n - $x}]
            set high_column 4
        }

        # Find the highest level of the output that should stay high
        set highest -1e99
        foreach time $times value [dict get $waves $high_column] {
            if {$time >= $rise && $time <= $fall && $value > $highest} {
                set highest $value
            }
        }

        # Time the lower output, which is the wrong one after a wrong decision
        if {$x < $x_n} {
            set low_column 3
            set low_end $x
        } else {
            set low_column 4
            set low_end $x_n
        }

        # Time to 90% of the fall, and precharge back to within 10%
        set mark [expr {$supply - 0.9 * ($supply - $low_end)}]
        set fallen [lindex [crossings $times [dict get $waves $low_column] $mark fall $rise] 0]
        if {$fallen eq "" || $fallen > $fall} {
            fail "the falling output never reached 90% of its swing in the evaluation from [format %.4g $rise] s"
        }
        set restored [expr {$supply - 0.1 * ($supply - $low_end)}]
        set risen [lindex [crossings $times [dict get $waves $low_column] $restored rise $fall] 0]
        lappend results [dict create rise $rise fall $fall swing $swing \
            evaluation [expr {$fallen - $rise}] risen $risen supply $supply \
            lift [expr {$highest - $supply}]]
    }
    if {[llength $results] == 0} {
        fail "no whole evaluation after the first"
    }
    return $results
}

# Energy of each cycle, from a quiet point of one precharge to the next
proc cycle_energies {waves} {
    set times [dict get $waves time]
    set clock [dict get $waves 0]
    set supply [tcl::mathfunc::max {*}$clock]
    set rises [crossings $times $clock [expr {$supply / 2.0}] rise]
    set energies {}
    foreach start [lrange $rises 1 end-1] stop [lrange $rises 2 end] {
        set before [value_at $times [dict get $waves 5] [expr {$start - 2e-9}]]
        set after [value_at $times [dict get $waves 5] [expr {$stop - 2e-9}]]
        lappend energies [expr {($after - $before) * $supply}]
    }
    if {[llength $energies] == 0} {
        fail "no whole cycle to take the energy of"
    }
    return $energies
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Print the figures of each file
if {[llength $argv] == 0} {
    fail "name at least one waveform file"
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
foreach name $argv {
    if {![regexp {^(swing|window|energy|array|input|chain|early|late|stop)_(0v[48])(?:_(\w+))?$} $name -> kind setting tag]} {
        fail "can't tell the figures of '$name'"
    }
    puts "dycml_figures: reading $name"
    set columns [expr {$kind eq "energy" ? 6 : 5}]
    set waves [read_waves [file join $folder $name.txt] $columns]
    set results [evaluations $waves]
    switch $kind {
        swing {
            set suffix [expr {$tag eq "10mhz" ? "_10mhz" : ""}]
            foreach result $results {
                figure swing_$setting$suffix [dict get $result swing]
            }
            if {$tag eq "100mhz"} {
                foreach result $results {
                    figure eval90_${setting}_ns [expr {[dict get $result evaluation] * 1e9}]
                }
                foreach result $results {
                    figure high_lift_${setting}_mv [expr {[dict get $result lift] * 1e3}]
                }
            }
        }
        window - array {
            foreach result $results {
                figure ${kind}_swing_$setting [dict get $result swing]
            }
        }
        input {
            if {$tag eq ""} {
                fail "the input file '$name' does not name its pair"
            }
            foreach result $results {
                figure input_${tag}_swing_$setting [dict get $result swing]
            }
        }
        early - late - stop {
            foreach result $results {
                figure ${kind}_swing_$setting [dict get $result swing]
            }
            foreach result $results {
                figure ${kind}_eval90_${setting}_ns [expr {[dict get $result evaluation] * 1e9}]
            }
        }
        chain {
            foreach result $results {
                figure chain_swing_$setting [dict get $result swing]
            }
            foreach result $results {
                figure chain_eval90_${setting}_ns [expr {[dict get $result evaluation] * 1e9}]
            }
        }
        energy {
            set suffix [expr {$tag eq "" ? "" : "_$tag"}]
            set energies [cycle_energies $waves]
            foreach energy $energies {
                figure energy_${setting}${suffix}_fj $energy
            }
            # Take the spread only over a positive largest energy
            # A metered part that draws nothing, such as a refill that SEL
            # stops, has energies of zero and no spread.
            set most [tcl::mathfunc::max {*}$energies]
            set least [tcl::mathfunc::min {*}$energies]
            if {$most > 0} {
                figure energy_spread_${setting}${suffix}_pct [expr {100.0 * ($most - $least) / $most}]
            }

            # Take the slower phase of the slowest cycle
            set slowest 0.0
            foreach result $results {
                set risen [dict get $result risen]
                if {$risen eq ""} {
                    fail "the falling output never came back within 10% of the supply"
                }
                set precharge [expr {$risen - [dict get $result fall]}]
                set slowest [tcl::mathfunc::max $slowest [dict get $result evaluation] $precharge]
            }
            figure fmax_${setting}${suffix}_mhz [expr {1e-6 / (2.0 * $slowest)}]
        }
    }
}
