# Tests of the bench figures

source [file join tests cases waves.tcl]
set figures_script [file join benches dycml_figures.tcl]
set scratch [file join build tests figures]
file delete -force $scratch
file mkdir $scratch

# Run the figure script on named files and return its exit code and output
proc figures {args} {
    global figures_script scratch env
    set env(SIGNOFF_DIR) $scratch
    set code [catch {exec tclsh $figures_script {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $code $output]
}

# Collect the values printed under one name
proc values {output name} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            lappend found $value
        }
    }
    return $found
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected {tolerance 1e-3}} {
    if {[llength $values] == 0} {
        return 0
    }
    foreach value $values {
        if {![near $value $expected $tolerance]} {
            return 0
        }
    }
    return 1
}

# Right decision, 0.40 V swing, 1 ns fall
set good {0.40 1e-9 0.0 0.5e-9 1}
waves::write $scratch/swing_0v4_100mhz.txt [list $good $good $good $good]
lassign [figures swing_0v4_100mhz] code output
check "a clean run exits 0" {$code == 0} $output
check "four swings of 0.40 V" {[llength [values $output swing_0v4]] == 4 && [all_near [values $output swing_0v4] 0.40]} [values $output swing_0v4]
check "evaluation time is 90% of a linear fall" {[all_near [values $output eval90_0v4_ns] 0.9 0.01]} [values $output eval90_0v4_ns]

# Wrong decision in one cycle gives a negative swing
set wrong {0.40 1e-9 0.0 0.5e-9 0}
waves::write $scratch/swing_0v8_100mhz.txt [list $good $wrong $good $good]
lassign [figures swing_0v8_100mhz] code output
set swings [values $output swing_0v8]
check "a wrong decision is a negative swing" {[llength $swings] == 4 && [near [lindex $swings 1] -0.40] && [near [lindex $swings 0] 0.40]} $swings

# High side lifted above the supply
set lifted {0.40 1e-9 -0.03 0.5e-9 1}
waves::write $scratch/swing_0v8_100mhz.txt [list $good $good $lifted $good]
lassign [figures swing_0v8_100mhz] code output
set lifts [values $output high_lift_0v8_mv]
check "a high side lifted by 30 mV is reported" {[llength $lifts] == 4 && [near [lindex $lifts 2] 30 0.5] && [near [lindex $lifts 0] 0 0.5]} $lifts

# Drooping high side reduces the signed swing
set weak {0.38 1e-9 0.15 0.5e-9 1}
waves::write $scratch/swing_0v4_10mhz.txt [list $good $good $weak $good]
lassign [figures swing_0v4_10mhz] code output
set swings [values $output swing_0v4_10mhz]
check "the high side's droop is taken off" {[near [lindex $swings 2] 0.23]} $swings
check "no evaluation time at 10 MHz" {[llength [values $output eval90_0v4_ns]] == 0} $output

# Knee of the fall just below and just above the 90% mark
set below {0.40 1e-9 0.0 0.5e-9 1 0.89 0.2e-9}
waves::write $scratch/window_0v4_light.txt [list $good $below $good $good]
lassign [figures window_0v4_light] code output
set light [values $output window_swing_0v4]
check "a knee just below 90% leaves the mark in the slow part" {$code == 0 && [near [lindex $light 1] 0.40]} $output
set above {0.40 1e-9 0.0 0.5e-9 1 0.91 0.2e-9}
waves::write $scratch/swing_0v4_100mhz.txt [list $good $below $above $good]
lassign [figures swing_0v4_100mhz] code output
set times [values $output eval90_0v4_ns]
check "the 90% mark falls after a knee at 89% and before one at 91%" {[near [lindex $times 1] [expr {0.2 + 0.8 * 0.01 / 0.11}] 0.005] && [near [lindex $times 2] [expr {0.2 * 0.9 / 0.91}] 0.005]} $times

# Array blocks print their own figure
waves::write $scratch/array_0v8_block3.txt [list $good $good $good $wrong]
lassign [figures array_0v8_block3] code output
set swings [values $output array_swing_0v8]
check "an array block prints its signed swings" {[llength $swings] == 4 && [near [lindex $swings 3] -0.40]} $swings

# Input pairs and chains print their own figures
waves::write $scratch/input_0v4_b.txt [list $good $wrong $good $good]
lassign [figures input_0v4_b] code output
set swings [values $output input_b_swing_0v4]
check "an input pair prints its signed swings" {$code == 0 && [llength $swings] == 4 && [near [lindex $swings 1] -0.40]} $swings
waves::write $scratch/input_0v4.txt [list $good $good $good $good]
lassign [figures input_0v4] code output
check "an input file without its pair's name fails" {$code != 0 && [string match "*does not name its pair*" $output]} $output
waves::write $scratch/chain_0v8.txt [list $good $good $good $good]
lassign [figures chain_0v8] code output
check "a chain prints its swings and evaluation times" {$code == 0 && [all_near [values $output chain_swing_0v8] 0.40] && [all_near [values $output chain_eval90_0v8_ns] 0.9 0.01]} $output

# Full-swing data cases print their swings and evaluation times
set late_slow {0.35 2e-9 0.0 0.5e-9 1}
waves::write $scratch/late_0v4_3.txt [list $good $late_slow $good $good]
lassign [figures late_0v4_3] code output
set swings [values $output late_swing_0v4]
set times [values $output late_eval90_0v4_ns]
check "a late change prints each swing and 90% time" {$code == 0 && [llength $swings] == 4 && [near [lindex $swings 1] 0.35] && [near [lindex $swings 0] 0.40] && [near [lindex $times 1] 1.8 0.02] && [near [lindex $times 2] 0.9 0.01]} $output
waves::write $scratch/stop_0v8_1.txt [list $good $good $wrong $good]
lassign [figures stop_0v8_1 early_0v4_2] code output
check "a stop's file is read before a missing early one fails" {$code != 0 && [near [lindex [values $output stop_swing_0v8] 2] -0.40] && [string match "*no waveform file*" $output]} $output

# Energy spread and clock rate pick the extremes in either order
waves::write $scratch/energy_0v4.txt [list $good $good $good $good] {10 11 12 13}
lassign [figures energy_0v4] code output
set rising [values $output energy_spread_0v4_pct]
check "energies follow the charge meter" {[all_near [lrange [values $output energy_0v4_fj] 0 0] 12.0 0.01]} [values $output energy_0v4_fj]
waves::write $scratch/energy_0v8.txt [list $good $good $good $good] {13 12 11 10}
lassign [figures energy_0v8] code output
set falling [values $output energy_spread_0v8_pct]
check "spread is the same for rising and falling energies" {[near $rising [expr {100.0 * 3.6 / 15.6}] 0.01] && [near $falling $rising 0.01]} "$rising $falling"

waves::write $scratch/energy_0v8_refill.txt [list $good $good $good $good] {0 0 0 0}
lassign [figures energy_0v8_refill] code output
check "a part that draws nothing gives energies of zero and no spread" {$code == 0 && [all_near [values $output energy_0v8_refill_fj] 0.0 1e-9] && [llength [values $output energy_spread_0v8_refill_pct]] == 0} $output

set slow_fall {0.40 2e-9 0.0 0.5e-9 1}
set slow_restore {0.40 0.5e-9 0.0 1.5e-9 1}
waves::write $scratch/energy_0v4.txt [list $good $slow_fall $slow_restore $good] {10 10 10 10}
lassign [figures energy_0v4] code output
set first [values $output fmax_0v4_mhz]
waves::write $scratch/energy_0v4.txt [list $good $slow_restore $slow_fall $good] {10 10 10 10}
lassign [figures energy_0v4] code output
set second [values $output fmax_0v4_mhz]
check "clock rate follows the slowest phase in either order" {[near $first [expr {1e3 / (2 * 1.8)}] 1] && [near $second $first 0.5]} "$first $second"
set never {0.40 0.5e-9 0.0 1e-6 1}
waves::write $scratch/energy_0v4.txt [list $good $good $good $never] {10 10 10 10}
lassign [figures energy_0v4] code output
check "an output that never restores fails" {$code != 0} $output

# Missing, garbled and empty inputs fail
file delete $scratch/swing_0v8_10mhz.txt
lassign [figures swing_0v8_10mhz] code output
check "a missing file fails" {$code != 0 && [string match "*no waveform file*" $output]} $output
file copy -force [file join tests cases garbled_wave.txt] $scratch/swing_0v8_10mhz.txt
lassign [figures swing_0v8_10mhz] code output
check "a garbled file fails" {$code != 0} $output
close [open $scratch/swing_0v8_10mhz.txt w]
lassign [figures swing_0v8_10mhz] code output
check "an empty file fails" {$code != 0} $output
lassign [figures swing_0v6_100mhz] code output
check "an unknown name fails" {$code != 0} $output
lassign [figures] code output
check "no name fails" {$code != 0} $output
