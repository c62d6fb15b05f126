# Project test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set passed 0
set failed 0
set missed 0
set failures {}
set misses {}

# Record one check of a test file
proc check {name condition {detail ""}} {
    global passed failed failures current
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "  pass  $name"
    } else {
        incr failed
        lappend failures "$current: $name $detail"
        puts "  FAIL  $name $detail"
    }
}

# Record a check that is known to fail and listed with its reason
# A listed miss does not fail the run. When it passes again the run fails,
# so that its listing is taken out.
proc listed_miss {name condition reason {detail ""}} {
    global passed failed missed failures misses current
    if {[uplevel 1 [list expr $condition]]} {
        incr failed
        lappend failures "$current: $name passes now, so take out its listing"
        puts "  FAIL  $name passes now, so take out its listing"
    } else {
        incr missed
        lappend misses "$current: $name ($reason) $detail"
        puts "  MISS  $name, listed: $reason $detail"
    }
}

# Run each test file in turn
foreach path [lsort [glob -directory $here test_*.tcl]] {
    set current [file tail $path]
    puts "test: $current"
    if {[catch {source $path} message]} {
        incr failed
        lappend failures "$current: crashed: $message"
        puts "  FAIL  crashed: $message"
    }
}

# Summarize
puts ""
foreach miss $misses {
    puts "listed miss: $miss"
}
foreach failure $failures {
    puts "failed: $failure"
}
puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
