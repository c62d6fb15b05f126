# Load-window study runner

set here [file dirname [file normalize [info script]]]
source [file join $here library.tcl]
source [file join $here candidates.tcl]

# Print a message and stop
proc fail {message} {
    puts stderr "load_window: $message"
    exit 1
}

# Read the command line
# -jobs N (or STUDY_JOBS) lowers the number of runs at once from the number
# of cores, -only NAME,... runs some candidates, -loads "1 1.5 ..." sets the
# load grid in fF, -runs FOLDER moves the run folders from build/study.
# -edges "20 50 200" sets the CLK edges in ps, -samples N adds N mismatch
# samples a case, -sample_corners and -sample_edges pick where they run.
# -sweep runs the nominal cases of every load of the grid at the 0.4 V
# setting, past the ends of the window too.
# -first candidate makes the first level the candidate too, in place of
# the unchanged XOR.
set jobs [char::cores]
if {[info exists env(STUDY_JOBS)]} {
    set jobs $env(STUDY_JOBS)
}
set only {}
set grid {1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 7 8}
set runs [file join build study]
set netlist [file join build extracted dycml_xor2_1.spice]
set edges {50}
set samples 0
set sample_corners {tt ss}
set sample_edges {}
set sweep 0
set first unchanged
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -jobs - -only - -loads - -runs - -netlist - -edges - -samples - -sample_corners - -sample_edges - -first {
            incr i
            if {$i >= [llength $argv]} {
                fail "$word needs a value"
            }
            set value [lindex $argv $i]
            switch -- $word {
                -jobs {set jobs $value}
                -only {set only [split $value ,]}
                -loads {set grid $value}
                -runs {set runs $value}
                -netlist {set netlist $value}
                -edges {set edges $value}
                -samples {set samples $value}
                -sample_corners {set sample_corners $value}
                -sample_edges {set sample_edges $value}
                -first {set first $value}
            }
        }
        -sweep {
            set sweep 1
        }
        default {
            fail "unknown argument $word"
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "the number of jobs must be a positive whole number, not '$jobs'"
}
set jobs [expr {min($jobs, [char::cores])}]

# Check the edges and the samples
# The energy and the evaluation time are read at the first round's 50 ps,
# so that edge must be in the list.
foreach edge [concat $edges $sample_edges] {
    if {![string is integer -strict $edge] || $edge <= 0} {
        fail "CLK edge '$edge' is not a positive whole number of ps"
    }
}
set edges [lsort -integer -unique $edges]
if {$study::reference_edge ni $edges} {
    fail "the edges must hold the reference edge of $study::reference_edge ps"
}
if {[llength $sample_edges] == 0} {
    set sample_edges $edges
}
foreach edge $sample_edges {
    if {$edge ni $edges} {
        fail "sample edge $edge ps is not one of the edges"
    }
}
if {![string is integer -strict $samples] || $samples < 0} {
    fail "the number of samples must be a whole number, not '$samples'"
}
foreach corner $sample_corners {
    if {$corner ni {tt ss}} {
        fail "sample corner '$corner' is not tt or ss"
    }
}
if {$first ni {unchanged candidate}} {
    fail "-first takes unchanged or candidate, not '$first'"
}
if {$sweep && $samples > 0} {
    fail "-sweep runs nominal cases only and takes no samples"
}

# Check the load grid, which must hold the 2 fF anchor
set anchor 2.0
set loads {}
foreach load $grid {
    if {![string is double -strict $load] || $load <= 0} {
        fail "load '$load' is not a positive number of fF"
    }
    lappend loads [format %.2f $load]
}
set loads [lsort -real -unique $loads]
set anchor [format %.2f $anchor]
if {$anchor ni $loads} {
    fail "the load grid must hold $anchor fF"
}

# Check the tools and the extracted netlist
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on the PATH"
}
if {![file readable $netlist]} {
    fail "no extracted netlist $netlist; run make all and signoff extract signoff/dycml.toml dycml_xor2_1 first"
}
if {[catch {char::kit_root} message]} {
    fail $message
}

# Pick the candidates
set chosen {}
foreach candidate $study::candidates {
    if {[llength $only] == 0 || [dict get $candidate name] in $only} {
        lappend chosen $candidate
    }
}
foreach name $only {
    if {[lsearch -exact [lmap candidate $study::candidates {dict get $candidate name}] $name] < 0} {
        fail "no candidate $name"
    }
}

# Write each candidate's netlist and take its added area
set netlist [file normalize $netlist]
file mkdir $runs
set runs [file normalize $runs]
set text [study::read_file $netlist]
set areas [dict create]
foreach candidate $chosen {
    set name [dict get $candidate name]
    file mkdir [file join $runs $name]
    if {[catch {study::edit_netlist $text dycml_xor2_1 study_$name [dict get $candidate edits]} result]} {
        fail "candidate $name: $result"
    }
    lassign $result subckt gate contacts
    char::write_file [file join $runs $name candidate.spice] $subckt
    dict set areas $name [list $gate $contacts]
}

# Cases of every load point, nominal first and samples second
set stages [study::case_stages {tt ss} {100mhz 10mhz} $edges $samples $sample_corners $sample_edges]
set cases [concat {*}$stages]
set results [dict create]
set total_runs 0

# Read a finished run's figures into the results
proc record {run} {
    global results finished total
    dict with run {}
    set found [study::figures $folder swing_${setting}_$rate]
    set name [expr {$rate eq "10mhz" ? "swing_${setting}_10mhz" : "swing_$setting"}]
    if {![dict exists $found $name] || [llength [dict get $found $name]] != 4} {
        error "expected four swings named $name"
    }
    set figures [dict create swings [dict get $found $name]]
    if {$rate eq "100mhz"} {
        if {![dict exists $found eval90_${setting}_ns]} {
            error "no evaluation time"
        }
        dict set figures eval90 [dict get $found eval90_${setting}_ns]
    }
    if {$key eq "tt_100mhz"} {
        set energy [study::figures $folder energy_$setting]
        if {![dict exists $energy energy_${setting}_fj]} {
            error "no energy figures"
        }
        dict set figures energy [dict get $energy energy_${setting}_fj]
    }
    dict set results $candidate $setting $load $key $figures
    incr finished
    lassign [study::extremes [dict get $figures swings]] least greatest
    puts [format "load_window: %3d/%d %-14s %s %-22s %5s fF: swing %.3f V to %.3f V" \
        $finished $total $candidate $setting $key $load $least $greatest]
}

# Record a run, naming its folder when its figures can't be read
proc record_run {run} {
    if {[catch {record $run} message]} {
        error "run [dict get $run folder]: $message"
    }
}

# Run a list of runs, as many at once as allowed
proc run_all {list} {
    global jobs finished total total_runs
    set finished 0
    set total [llength $list]
    incr total_runs $total
    set failure [char::run_all $list $jobs record_run]
    if {$failure ne ""} {
        fail "$failure\nload_window: stopped"
    }
}

proc queue_point {name setting load {stage all}} {
    global runs cases stages
    set list {}
    set wanted [expr {$stage eq "all" ? $cases : [lindex $stages $stage]}]
    foreach case $wanted {
        dict with case {}
        set folder [file join $runs $name ${setting}_${key}_$load]
        if {$key eq [join [list $corner $rate] _]} {
            set folder [file join $runs $name ${setting}_${corner}_${rate}_$load]
        }
        set text [study::deck $corner $setting $rate $load \
            [file normalize $::netlist] [file join $runs $name candidate.spice] study_$name $edge $sample $::first]
        if {[catch {char::prepare_run $folder $text} message]} {
            fail "run $folder: $message"
        }
        lappend list [dict create candidate $name corner $corner rate $rate key $key \
            setting $setting load $load folder $folder]
    }
    return $list
}

# Map each finished case of one load point to its swings
proc case_swings {name setting load} {
    global results cases
    set swings [dict create]
    foreach case $cases {
        set key [dict get $case key]
        if {[dict exists $results $name $setting $load $key]} {
            dict set swings $key [dict get $results $name $setting $load $key swings]
        }
    }
    return $swings
}

# Gather every swing of one load point, or nothing when a case is missing
proc point_swings {name setting load} {
    global cases
    set swings [case_swings $name $setting $load]
    if {[dict size $swings] < [llength $cases]} {
        return {}
    }
    return [concat {*}[dict values $swings]]
}

# Judge one load point: bad, good or the first stage still to run
proc point_state {name setting load} {
    global stages
    study::point_state [case_swings $name $setting $load] $stages $setting
}

# Check that every case of a point is in the band of its setting
proc point_good {name setting load} {
    expr {[point_state $name $setting $load] eq "good"}
}

set started [clock milliseconds]
set names [lmap candidate $chosen {dict get $candidate name}]
puts "load_window: [llength $names] candidates on a grid of [llength $loads] loads, $jobs runs at once"

# Sweep the 0.4 V setting outward from the anchor until a point is out
set position [lsearch -exact $loads $anchor]
set reach [dict create]
foreach name $names {
    dict set reach $name [list $position $position 1 1]
}
# The samples of a point run only once its nominal cases are all in band.
set list {}
foreach name $names {
    lappend list {*}[queue_point $name 0v4 $anchor 0]
}
run_all $list
while 1 {
    set list {}
    foreach name $names {
        lassign [dict get $reach $name] low high down up
        set state [point_state $name 0v4 $anchor]
        if {$state eq "bad"} {
            dict set reach $name [list $low $high 0 0]
            continue
        }
        if {$state ne "good"} {
            lappend list {*}[queue_point $name 0v4 $anchor $state]
            continue
        }

        # Step each open end outward while its point is good
        if {$down} {
            set state [point_state $name 0v4 [lindex $loads $low]]
            if {$state eq "good" && $low > 0} {
                incr low -1
                lappend list {*}[queue_point $name 0v4 [lindex $loads $low] 0]
            } elseif {$state in {good bad}} {
                set down 0
            } else {
                lappend list {*}[queue_point $name 0v4 [lindex $loads $low] $state]
            }
        }
        if {$up} {
            set state [point_state $name 0v4 [lindex $loads $high]]
            if {$state eq "good" && $high < [llength $loads] - 1} {
                incr high
                lappend list {*}[queue_point $name 0v4 [lindex $loads $high] 0]
            } elseif {$state in {good bad}} {
                set up 0
            } else {
                lappend list {*}[queue_point $name 0v4 [lindex $loads $high] $state]
            }
        }
        dict set reach $name [list $low $high $down $up]
    }
    if {[llength $list] == 0} {
        break
    }
    run_all $list
}

# Run the rest of the grid with -sweep, nominal cases only
if {$sweep} {
    set list {}
    foreach name $names {
        foreach load $loads {
            if {[dict size [case_swings $name 0v4 $load]] == 0} {
                lappend list {*}[queue_point $name 0v4 $load 0]
            }
        }
    }
    if {[llength $list] > 0} {
        run_all $list
    }
}

# Check the 0.8 V setting at the anchor and the ends, moving an end in when it misses
set windows [dict create]
foreach name $names {
    set table [dict create]
    foreach load $loads {
        if {[dict exists $results $name 0v4 $load]} {
            dict set table $load [point_swings $name 0v4 $load]
        }
    }
    dict set windows $name [study::window $table 0v4 $anchor]
}
# The samples of a point run only once its nominal cases are in band.
set limit [expr {2 * [llength $loads] + 2}]
for {set round 0} {$round <= $limit} {incr round} {
    set list {}
    set settled 1
    foreach name $names {
        set ends [dict get $windows $name]
        set wanted [list $anchor {*}$ends]
        foreach load [lsort -unique $wanted] {
            set state [point_state $name 0v8 $load]
            if {$state ni {good bad}} {
                lappend list {*}[queue_point $name 0v8 $load $state]
            }
        }
    }
    if {[llength $list] > 0} {
        run_all $list
        continue
    }

    # Move each missing end one in-band load towards the anchor
    foreach name $names {
        set ends [dict get $windows $name]
        if {[llength $ends] == 0} {
            continue
        }
        if {![point_good $name 0v8 $anchor]} {
            dict set windows $name {}
            continue
        }
        lassign $ends low high
        set inside [study::loads_between $loads $low $high]
        if {![point_good $name 0v8 $low]} {
            set low [lindex $inside 1]
            set settled 0
        }
        if {![point_good $name 0v8 $high]} {
            set high [lindex $inside end-1]
            set settled 0
        }
        dict set windows $name [list $low $high]
    }
    if {$settled} {
        break
    }
}
if {!$settled} {
    fail "the 0.8 V ends did not settle in $limit rounds"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Summarise each candidate
set lines {}
lappend lines "edges [join $edges /] ps, $samples mismatch samples at [join $sample_corners " and "] with [join $sample_edges /] ps edges"
lappend lines [format "%-14s %-12s %7s %7s %9s %9s %9s %9s" candidate window_fF gate_um2 allow_um2 E0v4_fJ E0v8_fJ eval90_ns min_0v4]
foreach name $names {
    lassign [dict get $areas $name] gate contacts
    set window [dict get $windows $name]
    set text [expr {[llength $window] ? [join $window -] : "none"}]

    # Take the mean energy of the tt 100 MHz runs at the anchor
    set energies {}
    foreach setting {0v4 0v8} {
        set values [dict get $results $name $setting $anchor tt_100mhz energy]
        lappend energies [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    # Take the slowest ss evaluation over the window, both settings
    set times {}
    set span [expr {[llength $window] ? $window : [list $anchor $anchor]}]
    foreach setting {0v4 0v8} {
        foreach load $loads {
            if {$load >= [lindex $span 0] && $load <= [lindex $span 1] && [dict exists $results $name $setting $load ss_100mhz]} {
                lappend times {*}[dict get $results $name $setting $load ss_100mhz eval90]
            }
        }
    }
    lassign [study::extremes $times] - slowest
    lassign [study::extremes [concat {*}[dict values [case_swings $name 0v4 $anchor]]]] least
    lappend lines [format "%-14s %-12s %7.3f %7.3f %9.2f %9.2f %9.3f %9.3f" $name $text $gate $contacts \
        {*}$energies $slowest $least]
}

# Write every swing as a table, one case a line
set detail {}
foreach name $names {
    foreach setting {0v4 0v8} {
        foreach load $loads {
            if {![dict exists $results $name $setting $load]} {
                continue
            }
            dict for {key swings} [case_swings $name $setting $load] {
                lassign [study::extremes $swings] least greatest
                set mark [expr {[study::in_band $setting $least] && [study::in_band $setting $greatest] ? "" : "  out"}]
                lappend detail [format "%-14s %s %5s  %-22s %.3f %.3f%s" $name $setting $load $key $least $greatest $mark]
            }
        }
    }
}

# Name the cases that end each window, at the first point past each end
lappend lines ""
foreach name $names {
    set window [dict get $windows $name]
    set span [expr {[llength $window] ? $window : [list $anchor $anchor]}]
    set low [lsearch -exact $loads [lindex $span 0]]
    set high [lsearch -exact $loads [lindex $span 1]]
    set ends {}
    foreach index [lsort -unique [list [expr {$low - 1}] [expr {$high + 1}] {*}[expr {[llength $window] ? {} : $low}]]] {
        if {$index < 0 || $index >= [llength $loads]} {
            continue
        }
        set load [lindex $loads $index]
        foreach setting {0v4 0v8} {
            dict for {key swings} [case_swings $name $setting $load] {
                lassign [study::extremes $swings] least greatest
                if {![study::in_band $setting $least] || ![study::in_band $setting $greatest]} {
                    lappend ends [format "%s %s %s %.3f-%.3f" $setting $load $key $least $greatest]
                }
            }
        }
    }
    lappend lines [format "%-14s ended by: %s" $name [expr {[llength $ends] ? [join $ends ", "] : "the grid"}]]
}
# State each window's heavy end as inputs by kind plus wire
lappend lines ""
foreach name $names {
    set window [dict get $windows $name]
    if {[llength $window] == 0} {
        lappend lines [format "%-14s no window" $name]
        continue
    }
    set ways {}
    foreach way [study::as_inputs [lindex $window 1]] {
        lassign $way a b wire
        lappend ways "${a} A + ${b} B + $wire um"
    }
    lappend lines [format "%-14s up to %s fF: %s" $name [lindex $window 1] [join $ways " or "]]
}
char::write_file [file join $runs summary.txt] "[join $lines \n]\n"
char::write_file [file join $runs swings.txt] "[join $detail \n]\n"
puts ""
puts [join $lines \n]
puts ""
puts [format "load_window: %d runs in %.1f s, written to %s" $total_runs $seconds [file join $runs summary.txt]]
