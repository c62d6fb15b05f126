# Project test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set passed 0
set failed 0
set failures {}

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
foreach failure $failures {
    puts "failed: $failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
