# Bench figures against a hand calculation

set scratch [file normalize [file join build tests hand]]
file delete -force $scratch
file mkdir $scratch
file copy [file join tests cases hand.sp] $scratch
set deck [file join $scratch hand.sp]
set script [file normalize [file join benches dycml_figures.tcl]]

# Simulate the switched capacitor
puts "  simulating [file tail $deck]"
set code [catch {exec sh -c "cd $scratch && ngspice -b hand.sp" 2>@1} log]
check "ngspice runs the hand case" {$code == 0 && [file exists $scratch/energy_0v4.txt]} [string range $log end-300 end]

# Compare with C * vdd^2
set code [catch {exec env SIGNOFF_DIR=$scratch tclsh $script energy_0v4 2>@1} output]
set energies {}
foreach line [split $output "\n"] {
    if {[regexp {^energy_0v4_fj = (\S+)$} $line -> value]} {
        lappend energies $value
    }
}
set expected [expr {10e-15 * 1.2 * 1.2 * 1e15}]
set close [expr {[llength $energies] == 4}]
foreach energy $energies {
    set close [expr {$close && abs($energy - $expected) <= 0.01 * $expected}]
}
check "energy per cycle is C * vdd^2 within 1%" {$code == 0 && $close} "$energies against $expected"

# Compare the clock rate with the slower precharge
regexp {fmax_0v4_mhz = (\S+)} $output -> rate
set expected [expr {1e-6 / (2 * 300e-12 * log(10))}]
check "clock rate is one over twice 2.3 RC of the precharge within 2%" {abs($rate - $expected) <= 0.02 * $expected} "$rate against $expected"

# Compare swing and evaluation time with the falling RC
set code [catch {exec env SIGNOFF_DIR=$scratch tclsh $script swing_0v4_100mhz 2>@1} output]
set swings [regexp -all -inline {swing_0v4 = (\S+)} $output]
set times [regexp -all -inline {eval90_0v4_ns = (\S+)} $output]
set good [expr {$code == 0 && [llength $swings] == 8 && [llength $times] == 8}]
foreach {line swing} $swings {line time} $times {
    set good [expr {$good && abs($swing - 0.4) <= 0.004 && abs($time - 0.1 * log(10)) <= 0.005}]
}
check "swing is 0.4 V and evaluation 2.3 RC of the fall" {$good} $output
