# Energy bench against a finer time step

set out [file normalize [file join build tests energy_step]]
file delete -force $out
set script [file normalize [file join benches dycml_figures.tcl]]

# Run the energy bench as signoff does, at tt
puts "  running the energy bench at tt"
set code [catch {exec signoff sim signoff/dycml.toml dycml_xor2_1_energy --corner tt --samples 0 --out $out 2>@1} log]
set run [file join $out spec dycml_xor2_1_energy tt]
check "signoff runs the energy bench" {$code == 0 && [file exists $run/run.sp]} [string range $log end-400 end]

# Read the bench's energies at the 0.4 V setting
proc energies {folder} {
    global script
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $script energy_0v4 2>@1} output]
    if {$code} {
        return {}
    }
    return [lmap {line value} [regexp -all -inline {energy_0v4_fj = (\S+)} $output] {set value}]
}
set coarse [energies $run]

# Rerun the first setting with a largest step of 1 ps
set fine [file join $out fine]
file mkdir $fine
set deck [open $run/run.sp]
set text [read $deck]
close $deck
set first [string first "alterparam sel=1" $text]
set text [string range $text 0 [expr {$first - 1}]]
set steps [regsub {tran 10p 60n 0 50p} $text {tran 1p 60n 0 1p} text]
set deck [open $fine/run.sp w]
puts $deck "$text\n.endc\n.end"
close $deck
file copy -force $run/cells.spice $fine
puts "  simulating the 0.4 V setting with 1 ps steps"
set code [catch {exec env SPICE_USERINIT_DIR=[file join $out spice] sh -c "cd $fine && ngspice -b run.sp" 2>@1} log]
check "the fine run completes" {$steps == 1 && $code == 0} [string range $log end-400 end]

# Compare cycle by cycle within 1%
set finer [energies $fine]
set close [expr {[llength $coarse] == 4 && [llength $finer] == 4}]
foreach one $coarse other $finer {
    set close [expr {$close && abs($one - $other) <= 0.01 * $other}]
}
check "bench energies are within 1% of the 1 ps run" {$close} "$coarse against $finer"
