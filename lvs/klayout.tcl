#!/usr/bin/env tclsh
# KLayout LVS of library cells

package require json

namespace eval lvs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable helper [file join $root lvs lvsdb.py]

    # Hold the settings, which the command line changes
    # A run of the deck prints about 460 lines on a cell, and the line limit
    # stops a deck that prints without end. The limit counts lines, never
    # seconds, so a deck that hangs silently is stopped only by its caller.
    variable settings [dict create \
        jobs 0 \
        lines 10000 \
        mode deep \
        kit ihp-sg13g2 \
        out [file join $root build lvs_klayout] \
        report "" \
        signoff [file join $root build signoff dycml report.json] \
        library {} \
        deck "" \
        python ""]

    # Hold the results of the runs by cell name
    variable results [dict create]
    variable running 0
    variable queue {}
}

# Give the form of the command line
proc lvs::usage {} {
    return "usage: tclsh lvs/klayout.tcl ?-jobs N? ?-lines N? ?-mode deep|flat? ?-kit NAME?\
?-out DIR? ?-report FILE? ?-signoff REPORT.json? ?-library CDL?... ?-deck RUN_LVS.py?\
?-python PYTHON? {?-gds FILE? ?-cdl FILE? ?-top NAME? ?-check lvs|routed? NAME}..."
}

# Show a path without the machine's folders
proc lvs::shown {text} {
    variable root
    global env
    set text [string map [list "$root/" ""] $text]
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set text [string map [list $env(PDK_ROOT) {$PDK_ROOT}] $text]
    }
    regsub -all {(^|[\s'"(])/(?:[^\s'":,/]+/)*([^\s'":,/]+)} $text {\1\2} text
    return $text
}

# Take the deck's and run_lvs.py's time stamps off a line of output
proc lvs::plain {line} {
    regsub {^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : } $line "" line
    regsub {^\d\d-[A-Za-z]{3}-\d{4} \d\d:\d\d:\d\d \| [A-Z]+ *\| } $line "" line
    return [string trim $line]
}

# Read the command line into settings and a list of cells
proc lvs::parse {arguments} {
    variable settings
    variable root
    set cells {}
    set pending [dict create]
    set count [llength $arguments]

    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $arguments $i]
        if {[string index $word 0] ne "-"} {
            set name $word
            if {![regexp {^[A-Za-z0-9_.]+$} $name]} {
                error "cell name '$name' has characters other than letters, digits, _ and ."
            }
            set cell [dict create name $name top $name check lvs \
                gds [file join $root build gds $name.gds] \
                cdl [file join $root cells $name $name.cdl]]
            lappend cells [dict merge $cell $pending]
            set pending [dict create]
            continue
        }
        if {$i + 1 >= $count} {
            error "option $word needs a value"
        }
        set value [lindex $arguments [incr i]]
        switch -- $word {
            -jobs - -lines {
                if {![string is integer -strict $value] || $value < 1} {
                    error "option $word needs a positive whole number, not '$value'"
                }
                dict set settings [string range $word 1 end] $value
            }
            -mode {
                if {$value ni {deep flat}} {
                    error "option -mode takes deep or flat, not '$value'"
                }
                dict set settings mode $value
            }
            -kit - -python {
                dict set settings [string range $word 1 end] $value
            }
            -deck - -out - -report - -signoff {
                dict set settings [string range $word 1 end] [file normalize $value]
            }
            -library {
                dict lappend settings library [file normalize $value]
            }
            -gds - -cdl {
                dict set pending [string range $word 1 end] [file normalize $value]
            }
            -top {
                dict set pending top $value
            }
            -check {
                if {$value ni {lvs routed}} {
                    error "option -check takes lvs or routed, not '$value'"
                }
                dict set pending check $value
            }
            default {
                error "unknown option $word"
            }
        }
    }

    if {[dict size $pending] > 0} {
        error "options [dict keys $pending] stand after the last cell"
    }
    if {[llength $cells] == 0} {
        error "no cell given"
    }
    set names [lmap cell $cells {dict get $cell name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "a cell is named twice: $names"
    }
    return $cells
}

# Fill the settings that depend on the machine
proc lvs::complete_settings {count} {
    variable settings
    global env

    # Run as many decks at once as asked, never more than the cores or the cells
    set cores 1
    catch {set cores [exec nproc]}
    if {[dict get $settings jobs] == 0 || [dict get $settings jobs] > $cores} {
        dict set settings jobs $cores
    }
    if {[dict get $settings jobs] > $count} {
        dict set settings jobs $count
    }

    set kit_folder ""
    if {[info exists env(PDK_ROOT)]} {
        set kit_folder [file join $env(PDK_ROOT) [dict get $settings kit]]
    }
    if {[dict get $settings deck] eq ""} {
        dict set settings deck [file join $kit_folder libs.tech klayout tech lvs run_lvs.py]
    }
    if {[dict get $settings python] eq ""} {
        if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
            dict set settings python $env(PYTHON_EXE)
        } else {
            dict set settings python python3
        }
    }

    # Take every cell's schematic and the kit's cells as the library
    if {[llength [dict get $settings library]] == 0} {
        variable root
        set library [lsort [glob -nocomplain [file join $root cells * *.cdl]]]
        set kit_cells [file join $kit_folder libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
        if {$kit_folder ne "" && [file exists $kit_cells]} {
            lappend library $kit_cells
        }
        dict set settings library $library
    }
}

# Split a CDL into its subcircuits, the masters they use and the files it includes
proc lvs::read_cdl {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines, keeping the physical lines of each
    set logical {}
    foreach line [split $text "\n"] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $logical] > 0} {
            lset logical end 0 "[lindex $logical end 0] [string range [string trimleft $line] 1 end]"
            lset logical end 1 "[lindex $logical end 1]\n$line"
        } else {
            lappend logical [list $line $line]
        }
    }

    set subcircuits [dict create]
    set masters {}
    set includes {}
    set lines {}
    set current ""
    foreach entry $logical {
        lassign $entry line physical
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]

        # Give an included file its full path, since the deck reads a copy elsewhere
        if {$keyword in {.include .inc}} {
            set included [string trim [lindex $words 1] {"'}]
            set included [file normalize [file join [file dirname [file normalize $path]] $included]]
            lappend includes $included
            set physical ".INCLUDE \"$included\""
        }
        lappend lines $physical

        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set subcircuits $current [dict create body $physical masters {}]
        } elseif {$keyword eq ".ends"} {
            if {$current ne ""} {
                dict set subcircuits $current body "[dict get $subcircuits $current body]\n$physical"
            }
            set current ""
        } else {
            if {$current ne ""} {
                dict set subcircuits $current body "[dict get $subcircuits $current body]\n$physical"
            }

            # Take an instance's master as its last word that is no parameter
            if {[string match -nocase x* $keyword]} {
                set nodes [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0 || $word eq "/"} continue
                    set word
                }]
                if {[llength $nodes] > 0} {
                    set master [string tolower [lindex $nodes end]]
                    lappend masters $master
                    if {$current ne ""} {
                        dict with subcircuits $current {lappend masters $master}
                    }
                }
            }
        }
    }
    return [dict create text [join $lines "\n"] subcircuits $subcircuits \
        masters [lsort -unique $masters] includes $includes]
}

# Write the schematic for the deck, with the subcircuits it lacks taken from the library
proc lvs::prepare_schematic {cdl library target} {
    set cell [read_cdl $cdl]

    # Count the subcircuits of included files as defined
    set defined [dict keys [dict get $cell subcircuits]]
    foreach included [dict get $cell includes] {
        if {![file isfile $included]} {
            error "the schematic includes $included, which does not exist"
        }
        lappend defined {*}[dict keys [dict get [read_cdl $included] subcircuits]]
    }
    set needed [lmap master [dict get $cell masters] {
        if {$master in $defined} continue
        set master
    }]

    # Keep the cell's own text first, so that KLayout's line numbers are its own
    set index ""
    set added {}
    set text [dict get $cell text]
    while {[llength $needed] > 0} {
        set needed [lassign $needed master]
        if {$master in $defined} {
            continue
        }

        # Read the library once, the first file that defines a subcircuit giving it
        if {$index eq ""} {
            set index [dict create]
            foreach path $library {
                dict for {name subcircuit} [dict get [read_cdl $path] subcircuits] {
                    if {![dict exists $index $name]} {
                        dict set index $name [dict merge $subcircuit [dict create path $path]]
                    }
                }
            }
        }

        if {![dict exists $index $master]} {
            error "the schematic uses subcircuit $master, which no CDL of the library defines"
        }
        set subcircuit [dict get $index $master]
        append text "\n* $master from [shown [dict get $subcircuit path]]\n[dict get $subcircuit body]\n"
        lappend defined $master
        lappend added $master

        # Follow the masters of the added subcircuit
        foreach name [dict get $subcircuit masters] {
            if {$name ni $defined && $name ni $needed} {
                lappend needed $name
            }
        }
    }

    set handle [open $target w]
    puts $handle $text
    close $handle
    return $added
}

# Record the verdict of one cell
proc lvs::finish {name verdict said} {
    variable results
    variable running
    dict set results $name verdict $verdict
    dict set results $name said $said
    set elapsed [expr {([clock milliseconds] - [dict get $results $name started]) / 1000.0}]
    puts [format "lvs: %-24s %-9s %5.1f s" $name $verdict $elapsed]
    foreach line [lrange $said 0 4] {
        puts "      [shown $line]"
    }
    flush stdout
}

# Start the deck on one cell, or record why it cannot run
proc lvs::start {cell} {
    variable settings
    variable results
    variable running
    set name [dict get $cell name]
    dict set results $name cell $cell
    dict set results $name started [clock milliseconds]
    dict set results $name lines 0
    dict set results $name stopped 0

    # Check the inputs
    foreach {key what} {gds GDS cdl schematic} {
        if {![file isfile [dict get $cell $key]]} {
            finish $name error [list "no $what at [dict get $cell $key]"]
            return
        }
    }
    set deck [dict get $settings deck]
    if {![file isfile $deck]} {
        finish $name error [list "no deck at $deck (kit [dict get $settings kit])"]
        return
    }

    # Prepare the run folder and its schematic
    set folder [file join [dict get $settings out] $name]
    file delete -force $folder
    file mkdir $folder
    set schematic [file join $folder schematic.cdl]
    if {[catch {prepare_schematic [dict get $cell cdl] [dict get $settings library] $schematic} message]} {
        finish $name error [list $message]
        return
    }

    # Start the deck in a process group of its own, so that a stop ends KLayout too
    # A deck written in Tcl, as the tests' stand-in is, runs in this tclsh.
    set interpreter [dict get $settings python]
    if {[file extension $deck] eq ".tcl"} {
        set interpreter [info nameofexecutable]
    }
    set command [list setsid $interpreter $deck \
        --layout=[dict get $cell gds] --netlist=$schematic --topcell=[dict get $cell top] \
        --run_dir=$folder --run_mode=[dict get $settings mode]]
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        finish $name error [list "cannot start the deck: $channel"]
        return
    }
    dict set results $name folder $folder
    dict set results $name output [open [file join $folder klayout.out] w]
    dict set results $name group [lindex [pid $channel] 0]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list lvs::collect $name $channel]
    incr running
    puts "lvs: started $name"
    flush stdout
}

# Copy the deck's output and stop it past the line limit
proc lvs::collect {name channel} {
    variable settings
    variable results
    variable running
    set output [dict get $results $name output]

    while {[gets $channel line] >= 0} {
        puts $output $line
        set lines [expr {[dict get $results $name lines] + 1}]
        dict set results $name lines $lines
        if {$lines > [dict get $settings lines]} {
            dict set results $name stopped 1
            catch {exec kill -KILL -- -[dict get $results $name group]}
            break
        }
    }
    if {![eof $channel] && ![dict get $results $name stopped]} {
        return
    }

    # Close in blocking mode, which waits for the deck and gives its exit status
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status "closed with: $message"}
        }
    }
    close $output
    incr running -1

    if {[catch {evaluate $name $status} verdict]} {
        set verdict [list error [list "cannot judge the run: $verdict"]]
    }
    finish $name {*}$verdict
    launch
}

# Stop every deck still running and fail, on a fault of this script
proc lvs::background_error {message options} {
    variable results
    puts stderr "lvs: internal error: $message"
    dict for {name result} $results {
        if {[dict exists $result group] && ![dict exists $result verdict]} {
            catch {exec kill -KILL -- -[dict get $result group]}
        }
    }
    exit 1
}

# Start queued cells while fewer than the allowed number run
proc lvs::launch {} {
    variable settings
    variable running
    variable queue
    while {$running < [dict get $settings jobs] && [llength $queue] > 0} {
        set queue [lassign $queue cell]
        start $cell
    }
}

# Read a file, or return an empty string if there is none
proc lvs::read_text {path} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Judge one finished run from its exit status, the deck's log and its database
proc lvs::evaluate {name status} {
    variable settings
    variable results
    variable helper
    set cell [dict get $results $name cell]
    set folder [dict get $results $name folder]
    set output [read_text [file join $folder klayout.out]]
    set tail [lrange [lmap line [split [string trimright $output] "\n"] {
        if {[string trim $line] eq ""} continue
        plain $line
    }] end-4 end]

    # Fail a run past the line limit
    if {[dict get $results $name stopped]} {
        return [list error [list "stopped after [dict get $settings lines] lines of output" {*}$tail]]
    }

    # Tell a refusal by KLayout from a crash
    if {$status ne "0"} {
        foreach line [split $output "\n"] {
            if {[regexp {^ERROR: In [^:]+: (.*)$} $line -> message]} {
                regsub -all { in [A-Za-z]+::[A-Za-z_]+} $message "" message
                return [list refused [list $message "the deck ended with status $status"]]
            }
        }
        return [list error [list "the deck ended with status $status" {*}$tail]]
    }

    # Find the deck's log and database, named after the layout file
    set base [lindex [split [file tail [dict get $cell gds]] .] 0]
    set log [file join $folder $base.log]
    set database [file join $folder $base.lvsdb]
    if {![file isfile $log]} {
        return [list error [list "the deck left no log $base.log" {*}$tail]]
    }
    if {![file isfile $database]} {
        return [list error [list "the deck left no result $base.lvsdb" {*}$tail]]
    }
    set log_text [read_text $log]
    set says_match [string match "*Congratulations! Netlists match.*" $log_text]
    set says_mismatch [string match "*ERROR : Netlists don't match*" $log_text]
    if {$says_match == $says_mismatch} {
        return [list error [list "the deck's log holds no single verdict" {*}$tail]]
    }

    # Read the database through KLayout
    if {[catch {exec [dict get $settings python] $helper $database 2>@1} answer]} {
        return [list error [list "the result cannot be read" {*}[lrange [split $answer "\n"] 0 2]]]
    }
    set database_lines [split [string trimright $answer "\n"] "\n"]
    if {[lindex $database_lines end] ne "end"} {
        return [list error [list "the reader's answer is incomplete"]]
    }
    set circuits {}
    set details {}
    set nets {}
    foreach line [lrange $database_lines 0 end-1] {
        set fields [split $line "\t"]
        lassign $fields kind state layout schematic
        foreach side {layout schematic} {
            if {[set $side] eq "-"} {set $side none}
        }
        switch -- $kind {
            circuit {
                lappend circuits [list $state $layout $schematic]
                if {$state ni {Match MatchWithWarning}} {
                    lappend details "circuit $layout of the layout against $schematic of the schematic: $state"
                }
            }
            device {
                lassign [lrange $fields 4 5] classes differences
                set line "device $layout against $schematic ($classes): $state"
                if {$differences ne ""} {
                    append line ", layout/schematic $differences"
                }
                lappend details $line
            }
            pin - subcircuit {
                lappend details "$kind $layout against $schematic: $state"
            }
            port {
                lappend details "port $schematic of the schematic has no pin of that name in the layout"
            }
            net {
                lappend nets "$layout/$schematic"
            }
            default {
                return [list error [list "unparsed line from the reader: $line"]]
            }
        }
    }
    if {[llength $nets] > 0} {
        set shown_nets [lrange $nets 0 7]
        set line "nets that do not match (layout/schematic): [join $shown_nets {, }]"
        if {[llength $nets] > 8} {
            append line " and [expr {[llength $nets] - 8}] more"
        }
        lappend details $line
    }
    if {[llength $circuits] == 0} {
        return [list error [list "the result holds no circuit"]]
    }
    set all_match 1
    foreach circuit $circuits {
        if {[lindex $circuit 0] ni {Match MatchWithWarning}} {
            set all_match 0
        }
    }

    # Combine the log and the database, which must agree on a match
    if {$says_match} {
        if {!$all_match} {
            return [list error [list "the deck's log says the netlists match, but its result does not" {*}$details]]
        }
        return [list match {}]
    }
    if {$all_match} {
        lappend details "every circuit matches, so the deck's check of top-level ports failed"
    }
    return [list mismatch [list "Netlists don't match" {*}$details]]
}

# Give signoff's lvs verdict of each cell, or why there is none
# A library cell's verdict is the lvs check's item of its name. A routed
# block's is the routed check's lvs item.
proc lvs::signoff_verdicts {cells} {
    variable settings
    variable root
    set path [dict get $settings signoff]
    set verdicts [dict create]
    set readable 1

    if {![file isfile $path]} {
        foreach cell $cells {
            dict set verdicts [dict get $cell name] "not run"
        }
        return [list $verdicts $readable]
    }
    if {[catch {::json::json2dict [read_text $path]} report] || ![dict exists $report checks]} {
        foreach cell $cells {
            dict set verdicts [dict get $cell name] "unreadable report"
        }
        return [list $verdicts 0]
    }

    set inputs {}
    if {[dict exists $report inputs]} {
        set inputs [dict get $report inputs]
    }
    foreach cell $cells {
        set name [dict get $cell name]
        set check lvs
        set wanted $name
        if {[dict exists $cell check] && [dict get $cell check] eq "routed"} {
            set check routed
            set wanted lvs
        }
        if {![dict exists $report checks $check items]} {
            dict set verdicts $name "no $check check in the report"
            continue
        }
        set verdict "not in the report"
        foreach item [dict get $report checks $check items] {
            if {[dict exists $item name] && [dict get $item name] eq $wanted} {
                set verdict "[dict get $item status] ([dict get $item text])"
            }
        }

        # Mark a verdict on other files than these
        foreach {key what} {gds GDS cdl schematic} {
            set relative [shown [dict get $cell $key]]
            if {[dict exists $inputs $relative] && [file isfile [dict get $cell $key]]} {
                set hash [lindex [exec sha256sum [dict get $cell $key]] 0]
                if {$hash ne [dict get $inputs $relative]} {
                    append verdict ", on an older $what"
                }
            }
        }
        dict set verdicts $name $verdict
    }
    return [list $verdicts $readable]
}

# Lay out a simple reStructuredText table
proc lvs::table {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set i 0
        foreach column $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $column])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        set i 0
        lappend lines [string trimright [join [lmap column $row {
            set text [format "%-*s" [lindex $widths $i] $column]
            incr i
            set text
        }] "  "]]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

# Write the report beside signoff's verdicts
proc lvs::write_report {path command cells signoff} {
    variable results
    variable settings
    set rows {}
    set said_sections {}
    foreach cell $cells {
        set name [dict get $cell name]
        set verdict [dict get $results $name verdict]
        lappend rows [list $name $verdict [dict get $signoff $name]]
        if {$verdict ne "match"} {
            set section "``$name``, $verdict:\n"
            foreach line [lrange [dict get $results $name said] 0 7] {
                append section "\n- [shown $line]"
            }
            lappend said_sections $section
        }
    }

    set out [shown [dict get $settings out]]
    set text "KLayout LVS of the cells\n========================\n\n"
    append text "The kit's own KLayout LVS deck checks every cell a second time, beside the\n"
    append text "netgen LVS that signoff runs. You make this report with\n\n"
    append text "    $command\n\n"
    append text "and find each cell's run, with KLayout's log, its database and the schematic\n"
    append text "that it was given, in $out/NAME.\n\n"
    append text "Verdicts\n--------\n\n"
    append text "[table {Cell KLayout {signoff lvs}} $rows]\n\n"
    append text "A cell matches only when KLayout's log says that the netlists match and every\n"
    append text "circuit in its database matches too. KLayout refuses a cell when it stops on\n"
    append text "the inputs with an error of its own. A missing input, a crash, a run that\n"
    append text "prints more than [dict get $settings lines] lines and a result that cannot be read are errors.\n"
    append text "The signoff column gives the lvs check of signoff's last report, or for a\n"
    append text "routed block the LVS of its routed check, and says so when that report was\n"
    append text "made from an older GDS or schematic.\n\n"
    append text "Schematics\n----------\n\n"
    append text "When a schematic uses a subcircuit that it does not define, as the array uses\n"
    append text "the XOR block, the run's schematic takes that subcircuit from the cells'\n"
    append text "schematics or from the kit's standard cells. The schematics in cells/ stay as\n"
    append text "they are. A routed block's schematic is the netlist that OpenROAD writes from\n"
    append text "the routed database with write_cdl, which leaves out the fill cells.\n"
    if {[llength $said_sections] > 0} {
        append text "\nWhat KLayout said\n-----------------\n\n"
        append text "[join $said_sections "\n\n"]\n"
    }

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run every cell and report
proc lvs::main {arguments} {
    variable settings
    variable results
    variable queue
    variable running

    if {[catch {parse $arguments} cells]} {
        puts stderr "lvs: $cells"
        puts stderr [usage]
        exit 2
    }
    complete_settings [llength $cells]
    puts "lvs: [llength $cells] cells, [dict get $settings jobs] at once, deck [shown [dict get $settings deck]]"
    flush stdout

    # Run every cell
    interp bgerror {} lvs::background_error
    set queue $cells
    launch
    while {$running > 0} {
        vwait lvs::running
    }

    # Print the verdicts in the order given
    puts ""
    set counts [dict create match 0 mismatch 0 refused 0 error 0]
    foreach cell $cells {
        set name [dict get $cell name]
        set verdict [dict get $results $name verdict]
        dict incr counts $verdict
        puts [format "%-24s %s" $name $verdict]
        foreach line [lrange [dict get $results $name said] 0 4] {
            puts "    [shown $line]"
        }
    }

    # Write the report
    lassign [signoff_verdicts $cells] signoff readable
    if {[dict get $settings report] ne ""} {
        set command [join [concat tclsh lvs/klayout.tcl [lmap word $arguments {shown $word}]] " "]
        write_report [dict get $settings report] $command $cells $signoff
        puts "lvs: wrote [shown [dict get $settings report]]"
    }
    if {!$readable} {
        puts "lvs: signoff's report [shown [dict get $settings signoff]] cannot be read"
    }

    puts "lvs: [dict get $counts match] match, [dict get $counts mismatch] mismatch,\
[dict get $counts refused] refused, [dict get $counts error] error"
    if {[dict get $counts match] == [llength $cells] && $readable} {
        return 0
    }
    return 1
}

# Run only when called as a script, so that tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [lvs::main $argv]
}
