# Synthetic bench waveforms

namespace eval waves {
    variable supply 1.2
    variable period 10e-9
    variable delay 2.5e-9
    variable lag 0.1e-9
    variable edge 50e-12
}

# Return the output pair of one cycle as corner points. A case gives the
# fall of the low side, its time to fall, the droop of the high side, the
# time to restore, whether the low side is the rail that should fall, and
# optionally a knee: the share of the fall reached at a given time.
proc waves::cycle_points {start expected fall fall_time droop restore_time right {knee_share 0} {knee_time 0}} {
    variable supply
    variable period
    variable delay
    variable lag
    variable edge
    set rise [expr {$start + $period / 2 + $delay + $edge / 2}]
    set drop [expr {$start + $period + $lag + $edge / 2}]
    set low [list $rise $supply]
    if {$knee_share > 0} {
        lappend low [expr {$rise + $knee_time}] [expr {$supply - $knee_share * $fall}]
    }
    lappend low [expr {$rise + $fall_time}] [expr {$supply - $fall}] \
        $drop [expr {$supply - $fall}] [expr {$drop + $restore_time}] $supply
    set high [list $rise $supply [expr {$rise + $fall_time}] [expr {$supply - $droop}] \
        $drop [expr {$supply - $droop}] [expr {$drop + $restore_time}] $supply]
    set falls_x [expr {$right ? !$expected : $expected}]
    return [expr {$falls_x ? [list $low $high] : [list $high $low]}]
}

# Write one waveform file in the layout of ngspice's wrdata
proc waves::write {path cases {charges {}}} {
    variable supply
    variable period
    variable delay
    variable lag
    variable edge
    set data {{0 0} {1 0} {1 1} {0 1} {0 0} {0 0}}
    set cycles [expr {[llength $cases] + 1}]
    set stop [expr {($cycles + 1) * $period}]
    set step [expr {$period / 400}]
    set handle [open $path w]
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set time [expr {$index * $step}]
        set cycle [expr {int($time / $period)}]
        set phase [expr {$time - $cycle * $period}]

        # Clock of the second level
        set up [expr {$period / 2 + $delay}]
        set clock 0.0
        if {$phase >= $up && $phase < $up + $edge} {
            set clock [expr {$supply * ($phase - $up) / $edge}]
        } elseif {$phase >= $up + $edge} {
            set clock $supply
        } elseif {$cycle > 0 && $phase < $lag} {
            set clock $supply
        } elseif {$cycle > 0 && $phase < $lag + $edge} {
            set clock [expr {$supply * (1 - ($phase - $lag) / $edge)}]
        }

        # Data bits, changed early in each cycle
        set bits [lindex $data [expr {min($cycle, [llength $data] - 1)}]]
        set a [expr {[lindex $bits 0] * $supply}]
        set b [expr {[lindex $bits 1] * $supply}]

        # Outputs from the case of the cycle that last evaluated
        set x $supply
        set x_n $supply
        for {set past 1} {$past < $cycles} {incr past} {
            set start [expr {$past * $period}]
            if {$time < $start + $period / 2 + $delay} {
                break
            }
            set bits [lindex $data [expr {min($past, [llength $data] - 1)}]]
            set expected [expr {[lindex $bits 0] ^ [lindex $bits 1]}]
            set pair [cycle_points $start $expected {*}[lindex $cases [expr {$past - 1}]]]
            set x [interpolate [lindex $pair 0] $time]
            set x_n [interpolate [lindex $pair 1] $time]
        }
        set row [list $time $clock $time $a $time $b $time $x $time $x_n]

        # Charge meter, rising during each evaluation
        if {[llength $charges] > 0} {
            set charge 0.0
            for {set past 1} {$past <= [llength $charges]} {incr past} {
                set begin [expr {$past * $period + $period / 2 + $delay}]
                set share [expr {min(1.0, max(0.0, ($time - $begin) / 1e-9))}]
                set charge [expr {$charge + $share * [lindex $charges [expr {$past - 1}]]}]
            }
            lappend row $time $charge
        }
        puts $handle [join [lmap value $row {format %.10e $value}] " "]
    }
    close $handle
}

# Interpolate corner points, holding the supply outside them
proc waves::interpolate {points time} {
    variable supply
    if {$time <= [lindex $points 0]} {
        return $supply
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $supply
}
