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
# -sample_at ends runs the samples at the ends of the nominal window only,
# and moves an end inward while one of its samples is out of band.
# -heavy 1B+10um also runs a heavy end of gate inputs and wire, with the
# same cases as the ends.
# -split meters the energy of each part of the candidate, -charge_samples N
# runs the energy at 2 fF over N samples, and -sel_switch changes SEL while
# the gates are clocked.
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
set sample_at points
set heavy {}
set split 0
set charge_samples 0
set sel_switch 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -jobs - -only - -loads - -runs - -netlist - -edges - -samples - -sample_corners - -sample_edges - -first -
        -sample_at - -heavy - -charge_samples {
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
                -sample_at {set sample_at $value}
                -heavy {set heavy $value}
                -charge_samples {set charge_samples $value}
            }
        }
        -sweep {
            set sweep 1
        }
        -split {
            set split 1
        }
        -sel_switch {
            set sel_switch 1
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
if {$sample_at ni {points ends}} {
    fail "-sample_at takes points or ends, not '$sample_at'"
}
if {$heavy ne ""} {
    if {[catch {study::parse_load $heavy} point] || [dict get $point kind] ne "gates"} {
        fail "-heavy takes gate inputs and wire such as 1B+10um, not '$heavy'"
    }
}
if {![string is integer -strict $charge_samples] || $charge_samples < 0} {
    fail "the number of charge samples must be a whole number, not '$charge_samples'"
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
set area_shares [dict create]
foreach candidate $chosen {
    set name [dict get $candidate name]
    file mkdir [file join $runs $name]
    if {[catch {study::edit_netlist $text dycml_xor2_1 study_$name [dict get $candidate edits]} result]} {
        fail "candidate $name: $result"
    }
    lassign $result subckt gate contacts shares
    char::write_file [file join $runs $name candidate.spice] $subckt
    dict set areas $name [list $gate $contacts]
    dict set area_shares $name $shares

    # Write the metered copy for the energy split
    if {$split} {
        if {![dict exists $study::meters $name]} {
            fail "candidate $name has no meters for -split"
        }
        if {[catch {study::instrument $subckt study_$name study_${name}_meters [dict get $study::meters $name]} metered]} {
            fail "candidate $name: $metered"
        }
        char::write_file [file join $runs $name meters.spice] $metered
    }
}

# Cases of every load point, nominal first and samples second
set stages [study::case_stages {tt ss} {100mhz 10mhz} $edges $samples $sample_corners $sample_edges]
set cases [concat {*}$stages]
set results [dict create]
set total_runs 0

# Search on the nominal cases alone when the samples wait for the ends
set search_stages $stages
if {$sample_at eq "ends"} {
    set search_stages [lrange $stages 0 0]
}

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
    if {$corner eq "tt" && $rate eq "100mhz"} {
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

# Read a metered run's energy of each part, the mean over its cycles
proc record_split {run} {
    global results finished total
    dict with run {}
    set parts [dict create]
    foreach part [concat total $meters] {
        set file [expr {$part eq "total" ? "energy_$setting" : "energy_${setting}_$part"}]
        set found [study::figures $folder $file]
        set key [expr {$part eq "total" ? "energy_${setting}_fj" : "energy_${setting}_${part}_fj"}]
        if {![dict exists $found $key]} {
            error "no energy figures for $part"
        }
        dict set parts $part [study::mean [dict get $found $key]]
    }
    dict set results $candidate split $setting $rate $parts
    incr finished
    puts [format "load_window: %3d/%d %-14s split %s %-6s total %.2f fJ" \
        $finished $total $candidate $setting $rate [dict get $parts total]]
}

# Read the swings of a run that changes SEL while clocked
proc record_sel {run} {
    global results finished total
    dict with run {}
    set found [study::figures $folder window_${setting}_sel]
    if {![dict exists $found window_swing_$setting]} {
        error "no swings of the SEL change"
    }
    set judged [study::judge_sel_switch [dict get $found window_swing_$setting] $setting]
    dict set results $candidate sel $corner $judged
    incr finished
    puts [format "load_window: %3d/%d %-14s SEL change at %s: %s" $finished $total $candidate $corner \
        [expr {[dict get $judged out] == 0 ? "every evaluation in band" : "[dict get $judged out] evaluations out"}]]
}

# Record a run, naming its folder when its figures can't be read
proc record_run {run} {
    set kind [expr {[dict exists $run kind] ? [dict get $run kind] : "window"}]
    set recorder [dict get {window record split record_split sel record_sel} $kind]
    if {[catch {$recorder $run} message]} {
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

# Write one run's deck and folder, or stop
proc prepare {folder text} {
    if {[catch {char::prepare_run $folder $text} message]} {
        fail "run $folder: $message"
    }
}

proc queue_point {name setting load {stage all}} {
    global runs cases stages
    set list {}
    set wanted [expr {$stage eq "all" ? $cases : [lindex $stages $stage]}]
    foreach case $wanted {
        dict with case {}
        set folder [file join $runs $name ${setting}_${key}_$load]
        set text [study::deck $corner $setting $rate $load \
            [file normalize $::netlist] [file join $runs $name candidate.spice] study_$name $edge $sample $::first]
        prepare $folder $text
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

# Gather every swing of the search's cases at one load point
# Returns nothing when a case is missing. With the samples kept for the
# ends, the search judges a point on its nominal cases alone.
proc point_swings {name setting load} {
    global search_stages
    set swings [case_swings $name $setting $load]
    set list {}
    foreach case [concat {*}$search_stages] {
        set key [dict get $case key]
        if {![dict exists $swings $key]} {
            return {}
        }
        lappend list {*}[dict get $swings $key]
    }
    return $list
}

# Judge one load point: bad, good or the first stage still to run
# The search judges on its own stages, which may leave the samples out.
proc point_state {name setting load {which search}} {
    global stages search_stages
    set list [expr {$which eq "search" ? $search_stages : $stages}]
    study::point_state [case_swings $name $setting $load] $list $setting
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

# Run the samples at the ends, moving an end in while a sample is out
# Every sample case of a stage runs before the end is judged, so the count
# of cases out at each end tried is known.
set tried [dict create]
if {$sample_at eq "ends" && $samples > 0} {
    for {set round 0} {$round <= $limit} {incr round} {
        set list {}
        foreach name $names {
            set ends [dict get $windows $name]
            foreach load [lsort -unique $ends] {
                dict set tried $name $load 1
                foreach setting {0v4 0v8} {
                    set state [point_state $name $setting $load all]
                    if {$state ni {good bad}} {
                        lappend list {*}[queue_point $name $setting $load $state]
                    }
                }
            }
        }
        if {[llength $list] > 0} {
            run_all $list
            continue
        }
        set settled 1
        foreach name $names {
            set ends [dict get $windows $name]
            if {[llength $ends] == 0} {
                continue
            }
            lassign $ends low high
            set inside [study::loads_between $loads $low $high]
            set low_bad [expr {"bad" in [lmap setting {0v4 0v8} {point_state $name $setting $low all}]}]
            set high_bad [expr {"bad" in [lmap setting {0v4 0v8} {point_state $name $setting $high all}]}]
            if {!$low_bad && !$high_bad} {
                continue
            }
            set settled 0
            if {$low_bad} {
                set inside [lrange $inside 1 end]
            }
            if {$high_bad} {
                set inside [lrange $inside 0 end-1]
            }
            if {$anchor ni $inside} {
                dict set windows $name {}
            } else {
                dict set windows $name [list [lindex $inside 0] [lindex $inside end]]
            }
        }
        if {$settled} {
            break
        }
    }
    if {!$settled} {
        fail "the sampled ends did not settle in $limit rounds"
    }
}

# Run the heavy end of gate inputs at both settings, stage by stage
if {$heavy ne ""} {
    while 1 {
        set list {}
        foreach name $names {
            foreach setting {0v4 0v8} {
                set state [point_state $name $setting $heavy all]
                if {$state ni {good bad}} {
                    lappend list {*}[queue_point $name $setting $heavy $state]
                }
            }
        }
        if {[llength $list] == 0} {
            break
        }
        run_all $list
    }
}

# Meter the energy of each part at tt and 2 fF, both settings and rates
if {$split} {
    set list {}
    foreach name $names {
        set meters [lmap meter [dict get $study::meters $name] {lindex $meter 0}]
        foreach setting {0v4 0v8} {
            foreach rate {100mhz 10mhz} {
                set folder [file join $runs $name split_${setting}_$rate]
                set options [dict create meter_cell study_${name}_meters \
                    meter_file [file join $runs $name meters.spice] meters $meters]
                set text [study::deck tt $setting $rate $anchor $netlist [file join $runs $name candidate.spice] \
                    study_$name $study::reference_edge 0 $first $options]
                prepare $folder $text
                lappend list [dict create kind split candidate $name setting $setting rate $rate \
                    folder $folder meters $meters]
            }
        }
    }
    run_all $list
}

# Take the energy at tt, 100 MHz and 2 fF over the charge samples
if {$charge_samples > 0} {
    set list {}
    foreach name $names {
        foreach setting {0v4 0v8} {
            for {set sample 1} {$sample <= $charge_samples} {incr sample} {
                set key [study::case_key tt 100mhz $study::reference_edge $sample]
                if {[dict exists $results $name $setting $anchor $key energy]} {
                    continue
                }
                set folder [file join $runs $name ${setting}_${key}_$anchor]
                set text [study::deck tt $setting 100mhz $anchor $netlist [file join $runs $name candidate.spice] \
                    study_$name $study::reference_edge $sample $first]
                prepare $folder $text
                lappend list [dict create candidate $name corner tt rate 100mhz key $key \
                    setting $setting load $anchor folder $folder]
            }
        }
    }
    if {[llength $list] > 0} {
        run_all $list
    }
}

# Change SEL while clocked at tt and ss, 100 MHz and 2 fF
if {$sel_switch} {
    set list {}
    foreach name $names {
        foreach corner {tt ss} {
            set folder [file join $runs $name sel_switch_$corner]
            set text [study::deck $corner 0v4 100mhz $anchor $netlist [file join $runs $name candidate.spice] \
                study_$name $study::reference_edge 0 $first [dict create sel_switch 1]]
            prepare $folder $text
            lappend list [dict create kind sel candidate $name corner $corner setting 0v4 folder $folder]
        }
    }
    run_all $list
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
# State the samples at each end tried and at the heavy end of gates
set sampled_points [dict create]
dict for {name points} $tried {
    dict set sampled_points $name [dict keys $points]
}
if {$heavy ne ""} {
    foreach name $names {
        dict lappend sampled_points $name $heavy
    }
}
if {[dict size $sampled_points] > 0} {
    lappend lines "" [format "%-14s %-10s %-5s %-15s %-15s %s" candidate point setting nominal_V samples_V cases_out]
}
dict for {name points} $sampled_points {
    foreach load $points {
        foreach setting {0v4 0v8} {
            set swings [case_swings $name $setting $load]
            if {[dict size $swings] == 0} {
                continue
            }
            set summary [study::point_summary $swings $setting]
            set sample_text "not run"
            if {[dict get $summary samples_run]} {
                set sample_text [format "%.3f-%.3f" [dict get $summary sample_low] [dict get $summary sample_high]]
            }
            lappend lines [format "%-14s %-10s %-5s %.3f-%.3f     %-15s %d of %d" $name $load $setting \
                [dict get $summary nominal_low] [dict get $summary nominal_high] $sample_text \
                [dict get $summary out] [dict get $summary cases]]
        }
    }
}

# State the energy of each part
if {$split} {
    lappend lines ""
    foreach name $names {
        set meters [lmap meter [dict get $study::meters $name] {lindex $meter 0}]
        lappend lines [format "%-14s %-12s %s" $name split_fJ [join [concat total $meters other] " "]]
        foreach setting {0v4 0v8} {
            foreach rate {100mhz 10mhz} {
                set parts [dict get $results $name split $setting $rate]
                set values [lmap part [concat total $meters] {format %.2f [dict get $parts $part]}]
                set other [study::split_other $parts [dict get $study::meters $name]]
                lappend lines [format "%-14s %-12s %s %.2f" $name ${setting}_$rate [join $values " "] $other]
            }
        }
    }
}

# State the added area of each part
lappend lines ""
foreach name $names {
    set parts [study::area_parts [dict get $area_shares $name] \
        [expr {[dict exists $study::area_parts $name] ? [dict get $study::area_parts $name] : {}}]]
    set words [lmap {part area} $parts {format "%s %.2f" $part $area}]
    lappend lines [format "%-14s added um2 by part: %s" $name [expr {[llength $words] ? [join $words ", "] : "none"}]]
}

# State the spread of the supply charge over the data, over the samples
if {$charge_samples > 0} {
    lappend lines ""
    foreach name $names {
        foreach setting {0v4 0v8} {
            set sets {}
            for {set sample 1} {$sample <= $charge_samples} {incr sample} {
                set key [study::case_key tt 100mhz $study::reference_edge $sample]
                lappend sets [dict get $results $name $setting $anchor $key energy]
            }
            lassign [study::charge_spread $sets] mean worst
            lappend lines [format "%-14s charge spread over the data at %s, %d samples: mean %.3f%%, worst %.3f%%" \
                $name $setting $charge_samples $mean $worst]
        }
    }
}

# State the SEL change
if {$sel_switch} {
    lappend lines ""
    foreach name $names {
        foreach corner {tt ss} {
            set judged [dict get $results $name sel $corner]
            lappend lines [format "%-14s SEL change at %s: %s, first 0.8 V %.3f V, first 0.4 V after it %.3f V, %d out" \
                $name $corner [join [lmap value [dict get $judged swings] {format %.3f $value}] " "] \
                [dict get $judged first_changed] [dict get $judged first_back] [dict get $judged out]]
        }
    }
}
char::write_file [file join $runs summary.txt] "[join $lines \n]\n"
char::write_file [file join $runs swings.txt] "[join $detail \n]\n"
puts ""
puts [join $lines \n]
puts ""
puts [format "load_window: %d runs in %.1f s, written to %s" $total_runs $seconds [file join $runs summary.txt]]
