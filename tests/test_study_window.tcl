# Tests of the load-window study

source [file join study library.tcl]
source [file join tests cases waves.tcl]
set study_scratch [file normalize [file join build tests study]]
file delete -force $study_scratch
file mkdir $study_scratch

# Build a swing table from load and swing-list pairs
proc study_table {args} {
    set table [dict create]
    foreach {load swings} $args {
        dict set table $load $swings
    }
    return $table
}

# Run a script and return its exit code and output
proc study_exec {args} {
    set code [catch {exec {*}$args 2>@1} output]
    return [list $code $output]
}

# Window with every point in band
puts "study: window search"
set table [study_table 1.0 {0.45 0.44} 2.0 {0.40 0.38} 3.0 {0.36 0.35}]
check "a window in band throughout spans the grid" {[study::window $table 0v4 2.0] eq {1.0 3.0}} [study::window $table 0v4 2.0]

# Light end just inside and just outside the band
set table [study_table 1.0 {0.4599 0.40} 2.0 {0.40 0.38}]
check "a light end at 0.4599 V is inside" {[study::window $table 0v4 2.0] eq {1.0 2.0}} [study::window $table 0v4 2.0]
set table [study_table 1.0 {0.4601 0.40} 2.0 {0.40 0.38}]
check "a light end at 0.4601 V is outside" {[study::window $table 0v4 2.0] eq {2.0 2.0}} [study::window $table 0v4 2.0]

# Heavy end just inside and just outside the band
set table [study_table 2.0 {0.40 0.38} 3.0 {0.3401 0.36}]
check "a heavy end at 0.3401 V is inside" {[study::window $table 0v4 2.0] eq {2.0 3.0}} [study::window $table 0v4 2.0]
set table [study_table 2.0 {0.40 0.38} 3.0 {0.3399 0.36}]
check "a heavy end at 0.3399 V is outside" {[study::window $table 0v4 2.0] eq {2.0 2.0}} [study::window $table 0v4 2.0]

# Ends of the 0.8 V band
set table [study_table 1.0 {0.9201} 2.0 {0.80} 3.0 {0.6799}]
check "0.8 V ends just past each limit are outside" {[study::window $table 0v8 2.0] eq {2.0 2.0}} [study::window $table 0v8 2.0]
set table [study_table 1.0 {0.9199} 2.0 {0.80} 3.0 {0.6801}]
check "0.8 V ends just inside each limit are inside" {[study::window $table 0v8 2.0] eq {1.0 3.0}} [study::window $table 0v8 2.0]

# Hole in the middle ends the window
set table [study_table 2.0 {0.40} 2.5 {0.39} 3.0 {0.33} 3.5 {0.38} 4.0 {0.37}]
check "a hole past the anchor ends the window before it" {[study::window $table 0v4 2.0] eq {2.0 2.5}} [study::window $table 0v4 2.0]
set table [study_table 1.0 {0.44} 1.5 {0.47} 2.0 {0.40}]
check "a hole below the anchor ends the window above it" {[study::window $table 0v4 2.0] eq {2.0 2.0}} [study::window $table 0v4 2.0]

# Worst swing of a point in either order
set table [study_table 2.0 {0.40} 3.0 {0.39 0.335}]
set first [study::window $table 0v4 2.0]
set table [study_table 2.0 {0.40} 3.0 {0.335 0.39}]
set second [study::window $table 0v4 2.0]
check "a low swing counts in either order" {$first eq {2.0 2.0} && $second eq {2.0 2.0}} "$first, $second"
set table [study_table 1.0 {0.465 0.40} 2.0 {0.40}]
set first [study::window $table 0v4 2.0]
set table [study_table 1.0 {0.40 0.465} 2.0 {0.40}]
set second [study::window $table 0v4 2.0]
check "a high swing counts in either order" {$first eq {2.0 2.0} && $second eq {2.0 2.0}} "$first, $second"
check "extremes in one order" {[study::extremes {0.3 0.5 0.4}] eq {0.3 0.5}} [study::extremes {0.3 0.5 0.4}]
check "extremes in the other order" {[study::extremes {0.5 0.3 0.4}] eq {0.3 0.5}} [study::extremes {0.5 0.3 0.4}]

# Anchor out, a missing point, a missing anchor and a garbled swing
set table [study_table 1.0 {0.44} 2.0 {0.33} 3.0 {0.36}]
check "an anchor out of band gives no window" {[study::window $table 0v4 2.0] eq {}} [study::window $table 0v4 2.0]
set table [study_table 1.0 {} 2.0 {0.40}]
check "a load with no swings is outside" {[study::window $table 0v4 2.0] eq {2.0 2.0}} [study::window $table 0v4 2.0]
set table [study_table 1.0 {0.44} 3.0 {0.36}]
check "a missing anchor fails" {[catch {study::window $table 0v4 2.0}]}
set table [study_table 2.0 {0.40 nan?}]
check "a garbled swing fails" {[catch {study::window $table 0v4 2.0}]}
check "extremes of nothing fail" {[catch {study::extremes {}}]}

# Figures of a clean, a missing and a garbled waveform
puts "study: reading figures"
set good {0.40 1e-9 0.0 0.5e-9 1}
set folder [file join $study_scratch clean]
file mkdir $folder
waves::write [file join $folder swing_0v4_100mhz.txt] [list $good $good $good $good]
set code [catch {study::figures $folder swing_0v4_100mhz} found]
check "a clean waveform gives four swings" {$code == 0 && [llength [dict get $found swing_0v4]] == 4} $found
set folder [file join $study_scratch missing]
file mkdir $folder
set code [catch {study::figures $folder swing_0v4_100mhz} message]
check "a missing ngspice output fails" {$code != 0 && [string match "*no waveform file*" $message]} $message
set folder [file join $study_scratch garbled]
file mkdir $folder
file copy -force [file join tests cases garbled_wave.txt] [file join $folder swing_0v4_10mhz.txt]
set code [catch {study::figures $folder swing_0v4_10mhz} message]
check "a garbled ngspice output fails" {$code != 0} $message
set folder [file join $study_scratch truncated]
file mkdir $folder
char::write_file [file join $folder swing_0v4_100mhz.txt] " 0.0 1.2 0.0 0.0\n"
set code [catch {study::figures $folder swing_0v4_100mhz} message]
check "a truncated ngspice output fails" {$code != 0} $message

# Figure script that prints an unparsed line
set saved $study::figure_script
set study::figure_script [file join $study_scratch figures.tcl]
char::write_file $study::figure_script "puts {swing_0v4 = 0.40}\nputs {swing_0v4 = abc}\n"
set code [catch {study::figures $study_scratch swing_0v4_100mhz} message]
check "an unparsed figure line fails" {$code != 0 && [string match "*unparsed*" $message]} $message
char::write_file $study::figure_script "puts {dycml_figures: reading x}\n"
set code [catch {study::figures $study_scratch swing_0v4_100mhz} message]
check "a figure script with no figures fails" {$code != 0 && [string match "*empty*" $message]} $message
set study::figure_script $saved

# Netlist edits
puts "study: netlist edits"
set text [study::read_file [file join tests cases study_cell.spice]]
set edits {{size X1 w 0.6u} {connect X1 s mid} {add "X2 mid VDD VSS VSS sg13_lv_nmos w=1u l=0.5u"}}
lassign [study::edit_netlist $text study_cell edited $edits] subckt gate contacts
check "a resized device gets its new width" {[string match "*X1 Y A mid VSS sg13_lv_nmos * w=0.6u l=0.26u*" $subckt]} $subckt
check "an added device is written" {[string match "*X2 mid VDD VSS VSS sg13_lv_nmos w=1u l=0.5u*" $subckt]} $subckt
check "parasitics and the new name are kept" {[string match "*C0 Y VSS 1.5e-16*.ends edited*" $subckt] && [string match "*.subckt edited A Y VDD VSS*" $subckt]} $subckt
check "the added gate area is 0.078 + 0.5 um2" {abs($gate - 0.578) < 1e-6} $gate
check "the contact allowance is 1.3 um of width times 0.68 um" {abs($contacts - 1.3 * 0.68) < 1e-6} $contacts
check "an unknown device fails" {[catch {study::edit_netlist $text study_cell edited {{size X9 w 1u}}}]}
check "an unknown terminal fails" {[catch {study::edit_netlist $text study_cell edited {{connect X1 q n}}}]}
check "a duplicate device fails" {[catch {study::edit_netlist $text study_cell edited {{add "X1 a b c d sg13_lv_nmos w=1u l=1u"}}}]}
check "a missing subcircuit fails" {[catch {study::edit_netlist $text other edited {}}]}

# Devices named by role
puts "study: devices by role"
set saved_roles $study::roles
study::role pull_down A {VSS Y}
study::role pull_up A {Y VDD}
study::role absent A {Y tail}
lassign [study::edit_netlist $text study_cell edited {{size @pull_down w 0.6u} {size @pull_up l 0.26u}}] subckt
check "a role finds its device with the channel in either order" {[string match "*X1 Y A VSS VSS sg13_lv_nmos * w=0.6u l=0.26u*" $subckt] && [string match "*X0 Y A VDD VDD sg13_lv_pmos * w=0.5u l=0.26u*" $subckt]} $subckt
set code [catch {study::edit_netlist $text study_cell edited {{size @absent w 1u}}} message]
check "a role that matches no device fails" {$code != 0 && [string match "*matches no device*" $message]} $message
set code [catch {study::edit_netlist $text study_cell edited {{size @unknown w 1u}}} message]
check "an unknown role fails" {$code != 0 && [string match "*no role unknown*" $message]} $message
set twice [string map {"C0 Y VSS" "X2 VSS A Y VSS sg13_lv_nmos w=0.3u l=0.26u\nC0 Y VSS"} $text]
set code [catch {study::edit_netlist $twice study_cell edited {{size @pull_down w 1u}}} message]
check "a role that matches two devices fails" {$code != 0 && [string match "*matches 2 devices: X1, X2*" $message]} $message
check "a role with one channel node fails" {[catch {study::role broken A {Y}}]}

# Channel terminal moved by node
lassign [study::edit_netlist $text study_cell edited {{move @pull_down VSS tail}}] subckt
check "a move shifts the terminal on the named node" {[string match "*X1 Y A tail VSS sg13_lv_nmos*" $subckt]} $subckt
lassign [study::edit_netlist $text study_cell edited {{move X1 Y out}}] subckt
check "a move shifts a drain as well as a source" {[string match "*X1 out A VSS VSS sg13_lv_nmos*" $subckt]} $subckt
set code [catch {study::edit_netlist $text study_cell edited {{move X1 tail out}}} message]
check "a move from a node the device lacks fails" {$code != 0 && [string match "*0 channel terminals on tail*" $message]} $message
set shorted [string map {"X1 Y A VSS VSS" "X1 Y A Y VSS"} $text]
set code [catch {study::edit_netlist $shorted study_cell edited {{move X1 Y out}}} message]
check "a move from a node on both channel terminals fails" {$code != 0 && [string match "*2 channel terminals on Y*" $message]} $message
set study::roles $saved_roles

# Runner stops on a missing netlist, a wrong kit and a garbled netlist
puts "study: runner stops"
lassign [study_exec tclsh [file join study load_window.tcl] -netlist [file join $study_scratch none.spice] -runs $study_scratch/runs] code output
check "a missing netlist stops the runner" {$code != 0 && [string match "*no extracted netlist*" $output]} $output
set saved_root $env(PDK_ROOT)
set env(PDK_ROOT) nokit
lassign [study_exec tclsh [file join study load_window.tcl] -netlist [file join tests cases study_cell.spice] -runs $study_scratch/runs] code output
set env(PDK_ROOT) $saved_root
check "a wrong kit stops the runner" {$code != 0 && [string match "*holds no ihp-sg13g2*" $output]} $output
lassign [study_exec tclsh [file join study load_window.tcl] -netlist [file join tests cases study_cell.spice] -runs $study_scratch/runs] code output
check "a netlist without the XOR stops the runner" {$code != 0 && [string match "*no subcircuit dycml_xor2_1*" $output]} $output
lassign [study_exec tclsh [file join study load_window.tcl] -loads {1 3} -runs $study_scratch/runs] code output
check "a grid without the 2 fF anchor stops the runner" {$code != 0 && [string match "*must hold 2.00 fF*" $output]} $output
lassign [study_exec tclsh [file join study load_window.tcl] -sweep -samples 2 -runs $study_scratch/runs] code output
check "a sweep with samples stops the runner" {$code != 0 && [string match "*takes no samples*" $output]} $output
lassign [study_exec tclsh [file join study load_window.tcl] -first both -runs $study_scratch/runs] code output
check "a garbled first level stops the runner" {$code != 0 && [string match "*-first takes unchanged or candidate*" $output]} $output

# Loads of the grid between two ends, kept as the grid spells them
puts "study: loads between the ends"
set between [study::loads_between {1.75 2.00 6.50 7.00} 2.00 6.50]
check "the loads between the ends keep the grid's spelling" {$between eq {2.00 6.50}} $between
set between [study::loads_between {1.75 2.00 6.50 7.00} 6.50 6.50]
check "a window of one load holds that load" {$between eq {6.50}} $between
set between [study::loads_between {1.75 2.00 6.50 7.00} 2.01 6.49]
check "ends just inside a load's neighbours leave it out" {$between eq {}} $between
set between [study::loads_between {1.75 2.00 6.50 7.00} 1.99 6.51]
check "ends just outside two loads take both in" {$between eq {2.00 6.50}} $between
set between [study::loads_between {1.75 2.00} 2.50 3.00]
check "ends past the grid hold no load" {$between eq {}} $between

# Loads stated as inputs by kind plus wire
puts "study: loads as inputs"
set ways [study::as_inputs 5.60]
check "5.60 fF holds 2 A + 14 um or 1 B + 10 um" {$ways eq {{2 0 14} {0 1 10}}} $ways
set ways [study::as_inputs 5.59]
check "5.59 fF is just short of 1 B + 10 um" {$ways eq {{2 0 14} {0 1 9}}} $ways
set ways [study::as_inputs 2.12]
check "2.12 fF is just short of one A input" {$ways eq {{0 0 22}}} $ways
set ways [study::as_inputs 2.13]
check "2.13 fF is one A input" {$ways eq {{1 0 0}}} $ways
check "a garbled load fails" {[catch {study::as_inputs 2f}]}
