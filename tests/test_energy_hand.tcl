# Energy and rate figures against a hand calculation

set scratch [file normalize [file join build tests energy_hand]]
file delete -force $scratch
file mkdir $scratch
file copy [file join tests cases energy_hand.sp] $scratch
set deck [file join $scratch energy_hand.sp]
set script [file normalize [file join benches dycml_figures.tcl]]

# Simulate the switched capacitor
puts "  simulating [file tail $deck]"
set code [catch {exec sh -c "cd $scratch && ngspice -b energy_hand.sp" 2>@1} log]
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

# Compare the clock rate with 2.3 RC in each phase
regexp {fmax_0v4_mhz = (\S+)} $output -> rate
set expected [expr {1e-6 / (2 * 100e-12 * log(10))}]
check "clock rate is one over twice 2.3 RC within 2%" {abs($rate - $expected) <= 0.02 * $expected} "$rate against $expected"
