# Tests of the KLayout LVS runner

source [file join lvs klayout.tcl]
set scratch [file normalize [file join build tests lvs_klayout]]
file delete -force $scratch
file mkdir $scratch
set clkbuf_gds [file join build gds clkbuf_dyc_4.gds]
set clkbuf_cdl [file join cells clkbuf_dyc_4 clkbuf_dyc_4.cdl]

# Run the runner and return its exit status and output
proc runner {args} {
    global scratch
    set code 0
    if {[catch {exec tclsh lvs/klayout.tcl -out [file join $scratch runs] \
            -signoff [file join $scratch no_report.json] {*}$args 2>@1} output options]} {
        set code crashed
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    return [list $code $output]
}

# Give the verdict line of one cell from the runner's closing list
proc verdict {output name} {
    foreach line [split $output "\n"] {
        if {[regexp "^$name +(\\S+)$" $line -> found]} {
            return $found
        }
    }
    return none
}

# Give the lines that the runner printed under one cell
proc said {output name} {
    set lines {}
    set inside 0
    foreach line [split $output "\n"] {
        if {[regexp "^$name +\\S+$" $line]} {
            set inside 1
        } elseif {$inside && [string match "    *" $line]} {
            lappend lines [string trim $line]
        } else {
            set inside 0
        }
    }
    return [join $lines "\n"]
}

# Read a whole file
proc contents {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Build the cell that the real runs need
if {![file exists $clkbuf_gds]} {
    puts "  drawing clkbuf_dyc_4"
    exec make build/gds/clkbuf_dyc_4.gds 2>@1
}

# Run the kit's deck on a match, a planted mismatch, a garbled schematic and a missing GDS
puts "  running the kit's deck on clkbuf_dyc_4 and three broken copies"
set report [file join $scratch report.rst]
lassign [runner -jobs 3 -report $report clkbuf_dyc_4 \
    -gds $clkbuf_gds -cdl tests/cases/lvs_clkbuf_wide.cdl -top clkbuf_dyc_4 wide \
    -gds $clkbuf_gds -cdl tests/cases/lvs_garbled.cdl -top clkbuf_dyc_4 garbled \
    -gds tests/cases/lvs_nothere.gds -cdl $clkbuf_cdl -top clkbuf_dyc_4 missing_gds] code output
check "the drawn clkbuf_dyc_4 matches its schematic" {[verdict $output clkbuf_dyc_4] eq "match"} $output
check "a schematic with MN2 at 3.50 um is a mismatch" {[verdict $output wide] eq "mismatch"} $output
check "the mismatch names the width in the layout and the schematic" {[string match "*W=3.44/3.5*" [said $output wide]]} [said $output wide]
check "a garbled schematic is refused with KLayout's words" {[verdict $output garbled] eq "refused" && [string match "*'M' element must have four nodes*" [said $output garbled]]} [said $output garbled]
check "a missing GDS is an error" {[verdict $output missing_gds] eq "error" && [string match "*no GDS*" [said $output missing_gds]]} [said $output missing_gds]
check "a run with a non-match exits 1" {$code == 1} $code
check "the counts close the run" {[string match "*lvs: 1 match, 1 mismatch, 1 refused, 1 error*" $output]} $output

# Keep dates and machine paths out of the report
set text [contents $report]
check "the report lists every cell" {[regexp {\nclkbuf_dyc_4 +match +not run\n} $text] && [regexp {\nwide +mismatch +not run\n} $text]} $text
check "the report holds the command" {[string match "*tclsh lvs/klayout.tcl -out build/tests/lvs_klayout/runs*" $text]} $text
check "the report holds no date" {![regexp {\d{4}[-_/]\d\d[-_/]\d\d|\d\d:\d\d} $text]} $text
check "the report holds no machine path" {![regexp {/work|/tmp|/opt|/root|/home} $text]} $text

# Take the time stamps off KLayout's lines
set stamped "2000-01-01 00:00:00 +0000: Memory Usage (388076K) : res_drw has 0 polygons"
check "the deck's time stamp comes off" {[lvs::plain $stamped] eq "res_drw has 0 polygons"} [lvs::plain $stamped]
set stamped "01-Jan-2000 00:00:00 | ERROR   | KLayout run failed with exit code 1."
check "run_lvs.py's time stamp comes off" {[lvs::plain $stamped] eq "KLayout run failed with exit code 1."} [lvs::plain $stamped]

# Keep real results for the stand-in deck
set match_folder [file join $scratch match]
set mismatch_folder [file join $scratch mismatch]
foreach {name folder} [list clkbuf_dyc_4 $match_folder wide $mismatch_folder] {
    file mkdir $folder
    foreach extension {.lvsdb .log} {
        file copy [file join $scratch runs $name clkbuf_dyc_4$extension] $folder
    }
}
set env(LVS_FAKE_MATCH) $match_folder
set env(LVS_FAKE_MISMATCH) $mismatch_folder
set env(LVS_FAKE_GARBLED) [file normalize [file join tests cases lvs_garbled.lvsdb]]

# Run the stand-in deck, each cell named after what it does
proc fake {args} {
    global clkbuf_gds clkbuf_cdl
    set cells {}
    foreach top $args {
        lappend cells -gds $clkbuf_gds -cdl $clkbuf_cdl -top [lindex [split $top .] 0] $top
    }
    return [runner -deck tests/cases/lvs_fake_deck.tcl -lines 40 {*}$cells]
}

# Judge the line limit just at and just past it
puts "  running the stand-in deck"
lassign [fake lines_40 lines_41] code output
check "40 lines of output at a limit of 40 pass" {[verdict $output lines_40] eq "match"} $output
check "41 lines of output at a limit of 40 are an error" {[verdict $output lines_41] eq "error" && [string match "*stopped after 40 lines*" [said $output lines_41]]} $output

# Fail a crash and every missing, garbled or contradicting result
lassign [fake crash garbled truncated no_result no_log no_verdict contradiction ports] code output
check "a crash is an error with its status" {[verdict $output crash] eq "error" && [string match "*status 3*" [said $output crash]]} $output
check "a garbled result is an error" {[verdict $output garbled] eq "error" && [string match "*cannot be read*" [said $output garbled]]} $output
check "a truncated result is an error" {[verdict $output truncated] eq "error"} $output
check "a missing result is an error" {[verdict $output no_result] eq "error" && [string match "*no result*" [said $output no_result]]} $output
check "a missing log is an error" {[verdict $output no_log] eq "error" && [string match "*no log*" [said $output no_log]]} $output
check "a log without a verdict is an error" {[verdict $output no_verdict] eq "error"} $output
check "a log's match against a result's mismatch is an error" {[verdict $output contradiction] eq "error"} $output
check "a log's mismatch with matching circuits blames the ports" {[verdict $output ports] eq "mismatch" && [string match "*top-level ports*" [said $output ports]]} $output
check "no cell of that run passes" {$code == 1 && [string match "*lvs: 0 match, 1 mismatch, 0 refused, 7 error*" $output]} $output

# Fail a run with one mismatch, in either order
lassign [fake match.1 mismatch.2] code output
check "match then mismatch exits 1" {$code == 1} $output
lassign [fake mismatch.1 match.2] code output
check "mismatch then match exits 1" {$code == 1} $output
lassign [fake match.1 match.2] code output
check "two matches exit 0" {$code == 0} $output

# Refuse a wrong kit and a bad command line
lassign [runner -kit nokit clkbuf_dyc_4] code output
check "a wrong kit is an error" {$code == 1 && [verdict $output clkbuf_dyc_4] eq "error" && [string match "*no deck*nokit*" $output]} $output
lassign [runner -jobs 0 clkbuf_dyc_4] code output
check "zero jobs stop the runner" {$code == 2 && [string match "*positive whole number*" $output]} $output
lassign [runner -cdl $clkbuf_cdl] code output
check "an option after the last cell stops the runner" {$code == 2} $output
lassign [runner clkbuf_dyc_4 clkbuf_dyc_4] code output
check "a cell named twice stops the runner" {$code == 2} $output
lassign [runner -check drc clkbuf_dyc_4] code output
check "a check other than lvs or routed stops the runner" {$code == 2 && [string match "*lvs or routed*" $output]} $output

# Take the subcircuits that a schematic lacks from the library, through every level
set prepared [file join $scratch prepared.cdl]
set added [lvs::prepare_schematic tests/cases/lvs_top.cdl [list tests/cases/lvs_library.cdl] $prepared]
set text [contents $prepared]
check "the middle and the leaf come from the library" {[lsort $added] eq {lvs_leaf lvs_middle}} $added
check "an unused library cell stays out" {![string match "*lvs_unused*" $text]} $text
check "a continued .SUBCKT line is copied whole" {[string match "*.SUBCKT lvs_middle A Y\n+ VDD VSS*" $text]} $text
set added [lvs::prepare_schematic cells/dycml_xor2_1_array/dycml_xor2_1_array.cdl \
    [glob cells/*/*.cdl] $prepared]
check "the array takes the block's schematic" {$added eq {dycml_xor2_1}} $added
set added [lvs::prepare_schematic tests/cases/lvs_including.cdl [list tests/cases/lvs_library.cdl] $prepared]
set text [contents $prepared]
check "an included file's subcircuits count as defined" {$added eq {}} $added
check "an included file is named by its full path" {[string match "*.INCLUDE \"[file normalize tests/cases/lvs_library.cdl]\"*" $text]} $text
set code [catch {lvs::prepare_schematic tests/cases/lvs_orphan.cdl [list tests/cases/lvs_library.cdl] $prepared} message]
check "a subcircuit that no library defines stops the preparation" {$code == 1 && [string match "*nokit_inv*" $message]} $message

# Read signoff's verdicts, marking one on another schematic
set cells [list \
    [dict create name clkbuf_dyc_4 gds [file normalize $clkbuf_gds] cdl [file normalize $clkbuf_cdl]] \
    [dict create name wide gds [file normalize $clkbuf_gds] cdl [file normalize tests/cases/lvs_clkbuf_wide.cdl]] \
    [dict create name nokit_cell gds [file normalize $clkbuf_gds] cdl [file normalize $clkbuf_cdl]]]
set hash [lindex [exec sha256sum $clkbuf_cdl] 0]
set signoff_report [file join $scratch report.json]
set handle [open $signoff_report w]
puts $handle "{\"checks\": {\"lvs\": {\"items\": \[
  {\"name\": \"clkbuf_dyc_4\", \"status\": \"pass\", \"text\": \"4 devices and 4 ports match\"},
  {\"name\": \"clkbuf_dyc_4/port_order\", \"status\": \"pass\", \"text\": \"as the LEF's pins\"},
  {\"name\": \"wide\", \"status\": \"fail\", \"text\": \"MN2 differs\"}\]}},
  \"inputs\": {\"$clkbuf_cdl\": \"$hash\", \"tests/cases/lvs_clkbuf_wide.cdl\": \"0123\"}}"
close $handle
dict set lvs::settings signoff $signoff_report
lassign [lvs::signoff_verdicts $cells] verdicts readable
check "signoff's verdict of a cell is its lvs item" {[dict get $verdicts clkbuf_dyc_4] eq "pass (4 devices and 4 ports match)"} $verdicts
check "a verdict on another schematic is marked" {[dict get $verdicts wide] eq "fail (MN2 differs), on an older schematic"} $verdicts
check "a cell outside signoff's report is said to be" {[dict get $verdicts nokit_cell] eq "not in the report" && $readable} $verdicts

# Take a routed block's verdict from the routed check
lappend cells [dict create name block check routed gds [file normalize $clkbuf_gds] cdl [file normalize $clkbuf_cdl]]
set handle [open $signoff_report w]
puts $handle "{\"checks\": {\"lvs\": {\"items\": \[
  {\"name\": \"clkbuf_dyc_4\", \"status\": \"pass\", \"text\": \"4 devices and 4 ports match\"},
  {\"name\": \"lvs\", \"status\": \"fail\", \"text\": \"a cell named lvs\"}\]},
  \"routed\": {\"items\": \[
  {\"name\": \"drc/KLayout\", \"status\": \"pass\", \"text\": \"no violation\"},
  {\"name\": \"lvs\", \"status\": \"pass\", \"text\": \"230 devices match\"}\]}}}"
close $handle
lassign [lvs::signoff_verdicts $cells] verdicts readable
check "a routed block's verdict is the routed check's lvs item" {[dict get $verdicts block] eq "pass (230 devices match)"} $verdicts
check "a cell's verdict still comes from the lvs check" {[dict get $verdicts clkbuf_dyc_4] eq "pass (4 devices and 4 ports match)"} $verdicts

# Say when signoff's report has no routed check
set handle [open $signoff_report w]
puts $handle "{\"checks\": {\"lvs\": {\"items\": \[
  {\"name\": \"clkbuf_dyc_4\", \"status\": \"pass\", \"text\": \"4 devices and 4 ports match\"}\]}}}"
close $handle
lassign [lvs::signoff_verdicts $cells] verdicts readable
check "a report without a routed check says so for the block" {[dict get $verdicts block] eq "no routed check in the report"} $verdicts
check "the cells keep their verdicts beside it" {[dict get $verdicts clkbuf_dyc_4] eq "pass (4 devices and 4 ports match)"} $verdicts
set cells [lrange $cells 0 end-1]

# Fail a garbled signoff report
set handle [open $signoff_report w]
puts $handle "{\"checks\": {\"lvs\": \[1, 2"
close $handle
lassign [lvs::signoff_verdicts $cells] verdicts readable
check "a garbled signoff report is unreadable and fails" {!$readable && [dict get $verdicts clkbuf_dyc_4] eq "unreadable report"} $verdicts

# Say when signoff's report has no lvs check
set handle [open $signoff_report w]
puts $handle "{\"checks\": {\"drc\": {\"items\": \[\]}}}"
close $handle
lassign [lvs::signoff_verdicts $cells] verdicts readable
check "a signoff report without lvs says so" {[dict get $verdicts clkbuf_dyc_4] eq "no lvs check in the report"} $verdicts

# Call a missing signoff report not run
dict set lvs::settings signoff [file join $scratch no_report.json]
lassign [lvs::signoff_verdicts $cells] verdicts readable
check "a missing signoff report is not run" {$readable && [dict get $verdicts clkbuf_dyc_4] eq "not run"} $verdicts
