# Tests of the study's sixth round

source [file join study library.tcl]
set round_six_scratch [file normalize [file join build tests study_round6]]
file delete -force $round_six_scratch
file mkdir $round_six_scratch

# Check that a script fails with a message that matches a pattern
proc round_six_fails {script pattern} {
    set code [catch {uplevel 1 $script} message]
    return [expr {$code == 1 && [string match $pattern $message]}]
}

# Read load points
puts "study round six: load points"
set load [study::parse_load 2.00]
check "a plain number of fF is a capacitor" {[dict get $load kind] eq "capacitor" && [dict get $load load] == 2.0} $load
set load [study::parse_load 0.01]
check "a load just above zero is a capacitor" {[dict get $load kind] eq "capacitor"} $load
set load [study::parse_load 1B+10um]
check "1B+10um is one B input and 10 um of wire" {[dict get $load kind] eq "gates" && [dict get $load a] == 0 && [dict get $load b] == 1 && [dict get $load wire] == 10} $load
check "10 um of wire is 0.93 fF" {abs([dict get $load wire_ff] - 0.93) < 1e-9} $load
set load [study::parse_load 1A+1B+2.5um]
check "1A+1B+2.5um holds both kinds" {[dict get $load a] == 1 && [dict get $load b] == 1 && abs([dict get $load wire_ff] - 0.2325) < 1e-9} $load
set load [study::parse_load 2A]
check "2A is two A inputs and no wire" {[dict get $load a] == 2 && [dict get $load b] == 0 && [dict get $load wire_ff] == 0} $load
set load [study::parse_load 0A+1B]
check "one B input beside no A input is enough" {[dict get $load b] == 1} $load
foreach word {1C+10um B+10um 1B+10 1B+1B 0 -1 "" 10um 0A+0B+10um} {
    check "the load '$word' fails" {[catch {study::parse_load $word}]}
}
foreach word {nan inf 0x10} {
    check "the load '$word' fails" {[catch {study::parse_load $word}]}
}

# Decks with a gate load
puts "study round six: decks with gate loads"
set fast [study::deck tt 0v4 100mhz 1B+10um cells.spice candidate.spice study_x]
set slow [study::deck tt 0v8 10mhz 1B+10um cells.spice candidate.spice study_x]
foreach {rate text clock hold} [list 100mhz $fast clk2 0.4 10mhz $slow clk3 0.8] {
    check "a gate load at $rate has no load capacitor" {![string match "*cx x 0 \{load\}*" $text]} $text
    check "a gate load at $rate has 0.93 fF of wire on x and x_n" {[string match "* wire=0.93f *" $text] && [regexp -line {^cwire x 0 \{wire\}$} $text] && [regexp -line {^cwire_n x_n 0 \{wire\}$} $text]} $text
    check "a gate load at $rate has one loading instance" {[regexp -all -line {^xload_} $text] == 1} $text
    check "xload_b1 takes x on B, holds A and runs on $clock" {[regexp -line "^xload_b1 held_high held_low x x_n load_b1 load_b1_n $clock sel vdd vss study_x\$" $text]} $text
    check "the held low level at $rate is vdd less $hold" {[string match "* hold=$hold\n*" $text] && [regexp -line {^vheld_low held_low 0 \{vdd-hold\}$} $text]} $text
}
check "vclk3 is only in the 10 MHz deck" {[regexp -line {^vclk3 clk3 0 } $slow] && ![string match "*vclk3*" $fast]} $fast

# Write decks with capacitors and options
puts "study round six: deck options"
set text [study::deck tt 0v4 100mhz 2.00 cells.spice candidate.spice study_x]
check "a capacitor deck keeps its load capacitors" {[regexp -line {^cx x 0 \{load\}$} $text] && [regexp -line {^cx_n x_n 0 \{load\}$} $text] && ![string match "*xload*" $text] && ![string match "*cwire*" $text]} $text
check "an unknown deck option fails" {[round_six_fails {study::deck tt 0v4 100mhz 2.00 c c d 50 0 unchanged {meter 1}} "*unknown deck option meter*"]}
set options {meter_cell study_x_meters meter_file meters.spice meters {clock restore}}
set text [study::deck tt 0v8 100mhz 2.00 cells.spice candidate.spice study_x 50 0 unchanged $options]
check "the metered cell is under test" {[regexp -line {^xdut .* study_x_meters$} $text]} $text
check "the meter file is included" {[regexp -line {^\.include meters\.spice$} $text]} $text
set written [regexp -all -inline -line {^wrdata \S+ .* v\(xdut\.charge_\w+\)$} $text]
check "each meter writes one charge line" {[llength $written] == 2 && [string match "*charge_clock)" [lindex $written 0]] && [string match "*charge_restore)" [lindex $written 1]]} $written
set text [study::deck tt 0v4 100mhz 2.00 cells.spice candidate.spice study_x 50 0 unchanged {sel_switch 1}]
check "a SEL change drives vsel with a PWL" {[regexp -line {^vsel sel 0 pwl\(} $text]} $text
check "a SEL change writes its window file and no swing file" {[regexp -line {^wrdata window_0v4_sel\.txt } $text] && ![string match "*swing_*" $text]} $text

# Meter the parts of a cell
puts "study round six: instrumented cells"
set text [study::read_file [file join tests cases study_cell.spice]]
set metered [study::instrument $text study_cell metered {{core VDD X0 net}}]
check "a net meter moves the source of X0 to VDD_core" {[regexp -line {^X0 Y A VDD_core VDD sg13_lv_pmos } $metered] && [regexp -line {^X1 Y A VSS VSS } $metered]} $metered
check "a net meter adds its four lines" {[regexp -line {^vmeter_core VDD VDD_core 0$} $metered] && [regexp -line {^fmeter_core 0 charge_core vmeter_core 1$} $metered] && [regexp -line {^cmeter_core charge_core 0 1f$} $metered] && [regexp -line {^rmeter_core charge_core 0 1e12$} $metered]} $metered
check "the metered copy takes its new name" {[string match "*.subckt metered A Y VDD VSS*.ends metered*" $metered]} $metered
set metered [study::instrument $text study_cell metered {{core VDD X0 positive}}]
check "a positive meter counts inflow only" {[regexp -line {^bmeter_core 0 charge_core i=max\(i\(vmeter_core\),0\)$} $metered] && ![string match "*fmeter*" $metered]} $metered

# Meters that must fail
check "a meter that moves no terminal fails" {[round_six_fails {study::instrument $text study_cell m {{core VDD X1 net}}} "*moves no terminal*"]}
check "a part name with capitals fails" {[round_six_fails {study::instrument $text study_cell m {{Core VDD X0 net}}} "*not a new lower-case word*"]}
check "a repeated part fails" {[round_six_fails {study::instrument $text study_cell m {{core VDD X0 net} {core VSS X1 net}}} "*not a new lower-case word*"]}
check "a wrong sense word fails" {[round_six_fails {study::instrument $text study_cell m {{core VDD X0 both}}} "*net or positive*"]}
check "a meter of three words fails" {[round_six_fails {study::instrument $text study_cell m {{core VDD X0}}} "*part, node, devices and sense*"]}
check "a meter of five words fails" {[round_six_fails {study::instrument $text study_cell m {{core VDD X0 net 1}}} "*part, node, devices and sense*"]}
check "a meter on a missing device fails" {[round_six_fails {study::instrument $text study_cell m {{core VDD X9 net}}} "*no device X9*"]}

# Compare the meters in ngspice with C times V
# A 1 V step charges 10 fF through the net meter, and a 1 V pulse charges
# 20 fF through the positive meter and takes it back, which it must ignore.
puts "study round six: meters in ngspice"
set cell_file [file normalize [file join tests cases study6_meter.spice]]
set metered [study::instrument [study::read_file $cell_file] study6_meter metered {{core VDD X0 net} {edge A X1 positive}}]
char::write_file [file join $round_six_scratch metered.spice] $metered
char::write_file [file join $round_six_scratch deck.sp] [join [list \
    "* charge meters on two resistor-capacitor loads" \
    ".include $cell_file" ".include metered.spice" \
    "vdd vdd 0 pulse(0 1 0.1n 10p 10p 1 2)" "va a 0 pulse(0 1 0.1n 10p 10p 0.3n 1)" \
    "xdut a vdd 0 metered" ".control" "tran 1p 1n" \
    "wrdata charge.txt v(xdut.charge_core) v(xdut.charge_edge)" ".endc" ".end"] \n]\n
set saved_folder [pwd]
cd $round_six_scratch
set code [catch {exec ngspice -b deck.sp 2>@1} log]
cd $saved_folder
check "ngspice runs the metered deck" {$code == 0} $log
set rows [split [string trim [study::read_file [file join $round_six_scratch charge.txt]]] \n]
lassign [regexp -all -inline {\S+} [lindex $rows end]] - core - edge
check "the net meter reads 10 fC within 2%" {abs($core - 10.0) < 0.2} "$core, $log"
check "the positive meter reads 20 fC within 2%" {abs($edge - 20.0) < 0.4} $edge

# Summary of one point
puts "study round six: point summary"
set summary [study::point_summary {tt_100mhz {0.40 0.42} ss_10mhz {0.38} tt_100mhz_s1 {0.36} ss_10mhz_200ps_s12 {0.45}} 0v4]
check "nominal and sample swings are kept apart" {[dict get $summary nominal_low] == 0.38 && [dict get $summary nominal_high] == 0.42 && [dict get $summary sample_low] == 0.36 && [dict get $summary sample_high] == 0.45} $summary
check "four cases in band with samples run" {[dict get $summary cases] == 4 && [dict get $summary out] == 0 && [dict get $summary samples_run] == 1} $summary
set summary [study::point_summary {tt_100mhz {0.40} ss_10mhz_200ps {0.41}} 0v4]
check "a point without samples has no sample extremes" {[dict get $summary samples_run] == 0 && ![dict exists $summary sample_low] && [dict get $summary nominal_high] == 0.41} $summary
set summary [study::point_summary {tt_100mhz {0.3399 0.4601} tt_10mhz {0.40} tt_100mhz_s1 {0.40 0.4601}} 0v4]
check "a case with two swings out counts once" {[dict get $summary out] == 2} $summary

# Swings past each band limit
foreach {setting swing out} {0v4 0.3399 1 0v4 0.3401 0 0v4 0.4599 0 0v4 0.4601 1 0v8 0.6799 1 0v8 0.6801 0 0v8 0.9199 0 0v8 0.9201 1} {
    set middle [expr {$setting eq "0v4" ? 0.40 : 0.80}]
    set summary [study::point_summary [list tt_100mhz $middle tt_100mhz_s1 $swing] $setting]
    check "a sample at $swing V counts $out case out at $setting" {[dict get $summary out] == $out} $summary
}

# Both orders of values
set first [study::point_summary {tt_100mhz {0.44 0.36} tt_100mhz_s1 {0.45 0.35}} 0v4]
set second [study::point_summary {tt_100mhz {0.36 0.44} tt_100mhz_s1 {0.35 0.45}} 0v4]
foreach order {first second} summary [list $first $second] {
    check "extremes of a point hold in the $order order" {[dict get $summary nominal_low] == 0.36 && [dict get $summary nominal_high] == 0.44 && [dict get $summary sample_low] == 0.35 && [dict get $summary sample_high] == 0.45} $summary
}

# Points that must fail
check "a point of samples alone fails" {[round_six_fails {study::point_summary {tt_100mhz_s1 {0.40}} 0v4} "*no nominal case*"]}
check "a case with no swings fails" {[round_six_fails {study::point_summary {tt_100mhz {}} 0v4} "*has no swings*"]}
check "a garbled swing fails" {[round_six_fails {study::point_summary {tt_100mhz {0.40 abc}} 0v4} "*not a number*"]}

# Spread of the supply charge
puts "study round six: charge spread"
set first [study::charge_spread {{10 8} {5 4.5}}]
set second [study::charge_spread {{4.5 5} {8 10}}]
foreach order {first second} spread [list $first $second] {
    lassign $spread mean worst
    check "spreads of 20% and 10% in the $order order give 15% and 20%" {abs($mean - 15) < 1e-9 && abs($worst - 20) < 1e-9} $spread
}
check "a set of one energy fails" {[round_six_fails {study::charge_spread {{10 8} {5}}} "*two data pairs*"]}
check "no sets fail" {[catch {study::charge_spread {}}]}
check "a set with no positive energy fails" {[round_six_fails {study::charge_spread {{0 -1}}} "*not all positive*"]}
check "a garbled energy fails" {[catch {study::charge_spread {{10 8x}}}]}
check "a set with one non-positive energy fails" {[catch {study::charge_spread {{10 0}}}] && [catch {study::charge_spread {{10 -2}}}]}

# Take off the VDD meters
puts "study round six: other energy"
set parts {total 100.0 clock 30.0 restore 20.0 lift 15.0 sense 5.0 switch 7.0}
set meters {{clock VDD {@clock_first} net} {restore VDD {@latch_x} net} {lift clk_i {XLC} positive} {sense lift {XSP1} net} {switch VDD {XGP} positive}}
set other [study::split_other $parts $meters]
check "only the VDD net meters are taken off the total" {abs($other - 50.0) < 1e-9} $other

# Area by part
puts "study round six: area parts"
set sums [study::area_parts {XLC 1.0 XLH 2.0 XSP1 0.5 @c1a -0.25 XNEW 3.0} {lift {XLC XLH} sense {XSP1 XSP2} c1a {@c1a}}]
check "devices are summed by part" {[dict get $sums lift] == 3.0 && [dict get $sums sense] == 0.5 && [dict get $sums c1a] == -0.25} $sums
check "an ungrouped device stands alone" {[dict get $sums XNEW] == 3.0 && [dict size $sums] == 4} $sums
check "a device in two parts fails" {[round_six_fails {study::area_parts {XLC 1.0} {lift {XLC} sense {XLC}}} "*in two area parts*"]}

# Evaluations of a SEL change
puts "study round six: SEL change"
set swings {0.41 0.42 0.43 0.81 0.82 0.83 0.84 0.44 0.45 0.36 0.37}
set judged [study::judge_sel_switch $swings 0v4]
check "periods 4 to 7 take the other setting" {[dict get $judged settings] eq {0v4 0v4 0v4 0v8 0v8 0v8 0v8 0v4 0v4 0v4 0v4} && [dict get $judged out] == 0} $judged
check "the first changed swing is index 3 and the first back index 7" {[dict get $judged first_changed] == 0.81 && [dict get $judged first_back] == 0.44} $judged
set judged [study::judge_sel_switch {0.81 0.82 0.83 0.41 0.42 0.43 0.44 0.84 0.85 0.86 0.87} 0v8]
check "the 0.8 V setting changes to 0.4 V" {[dict get $judged out] == 0 && [lindex [dict get $judged settings] 3] eq "0v4"} $judged
foreach {index swing out} {2 0.4601 1 2 0.4599 0 3 0.6799 1 3 0.6801 0 6 0.9201 1 6 0.9199 0 7 0.3399 1 7 0.80 1} {
    set judged [study::judge_sel_switch [lreplace $swings $index $index $swing] 0v4]
    check "a swing of $swing V at index $index counts $out out" {[dict get $judged out] == $out} $judged
}
check "10 swings fail" {[round_six_fails {study::judge_sel_switch [lrange $swings 1 end] 0v4} "*expected 11*"]}
check "12 swings fail" {[round_six_fails {study::judge_sel_switch [linsert $swings 0 0.40] 0v4} "*expected 11*"]}
check "a garbled swing fails" {[round_six_fails {study::judge_sel_switch [lreplace $swings 5 5 0.8v] 0v4} "*not a number*"]}

# Remove devices by name
puts "study round six: remove edits"
set text [study::read_file [file join tests cases study6_remove.spice]]
lassign [study::edit_netlist $text study6_remove edited {{remove X0}}] subckt gate contacts shares
check "a removed device is gone" {![regexp -line {^X0 } $subckt] && [regexp -line {^X1 } $subckt]} $subckt
check "its gate area and contacts are taken off" {abs($gate + 0.065) < 1e-9 && abs($contacts + 0.34) < 1e-9} "$gate $contacts"
check "its share is negative" {[dict keys $shares] eq {X0} && abs([dict get $shares X0] + 0.405) < 1e-9} $shares
check "a capacitor on a node of nothing is dropped" {![string match "*C2 side*" $subckt] && [string match "*C1 mid*" $subckt]} $subckt
lassign [study::edit_netlist $text study6_remove edited {{size X0 w 0.6u}}] subckt
check "it is kept when no remove edit ran" {[string match "*C2 side VSS*" $subckt]} $subckt
lassign [study::edit_netlist $text study6_remove edited {{remove X0} {remove X1}}] subckt
check "a capacitor on a port is kept" {[string match "*C0 Y VSS*" $subckt] && [string match "*C1 mid VSS*" $subckt]} $subckt

# Remove devices by role
set saved_roles $study::roles
study::role study6_pair A {mid VSS}
study::role study6_none A {Y tail}
lassign [study::edit_netlist $text study6_remove edited {{remove @study6_pair}}] subckt gate contacts shares
check "a role of two devices removes both" {![regexp -line {^X[23] } $subckt] && [string match "*C1 mid VSS*" $subckt]} $subckt
check "both areas are taken off" {abs($gate + 1.5) < 1e-9 && abs($contacts + 2.04) < 1e-9 && abs([dict get $shares @study6_pair] + 3.54) < 1e-9} "$gate $contacts $shares"
lassign [study::edit_netlist $text study6_remove edited {{remove X1} {remove @study6_pair} {size X0 w 0.6u}}] subckt - - shares
check "a node left with capacitors alone loses them" {![string match "*C1 mid*" $subckt]} $subckt
check "each edited device has its share" {[lsort [dict keys $shares]] eq {@study6_pair X0 X1} && abs([dict get $shares X0] - (0.013 + 0.068)) < 1e-9} $shares
check "a role that matches none fails" {[round_six_fails {study::edit_netlist $text study6_remove edited {{remove @study6_none}}} "*matches no device*"]}
set study::roles $saved_roles

# Mean of a list
puts "study round six: mean"
check "the mean of 1, 2 and 6 is 3" {[study::mean {1 2 6}] == 3.0} [study::mean {1 2 6}]
check "the mean of nothing fails" {[catch {study::mean {}}]}
check "a garbled value fails" {[catch {study::mean {1 x}}]}
