# Tests of the study's samples and edges

source [file join study library.tcl]
source [file join tests cases waves.tcl]
set samples_scratch [file normalize [file join build tests study_samples]]
file delete -force $samples_scratch
file mkdir $samples_scratch

# Cases of the first round and of the second
puts "study samples: cases"
set stages [study::case_stages {tt ss} {100mhz 10mhz} {50} 0 {tt ss} {50}]
set keys [lmap case [lindex $stages 0] {dict get $case key}]
check "the first round's cases keep their names" {[llength $stages] == 1 && $keys eq {tt_100mhz tt_10mhz ss_100mhz ss_10mhz}} $keys
set stages [study::case_stages {tt ss} {100mhz 10mhz} {20 50 200} 3 {ss} {200}]
set nominal [lmap case [lindex $stages 0] {dict get $case key}]
set drawn [lmap case [lindex $stages 1] {dict get $case key}]
check "three edges give twelve nominal cases" {[llength $nominal] == 12 && "tt_100mhz_20ps" in $nominal && "ss_10mhz_200ps" in $nominal} $nominal
check "three ss samples at 200 ps give six cases" {$drawn eq {ss_100mhz_200ps_s1 ss_10mhz_200ps_s1 ss_100mhz_200ps_s2 ss_10mhz_200ps_s2 ss_100mhz_200ps_s3 ss_10mhz_200ps_s3}} $drawn

# Window with a sample just past each end
puts "study samples: points with samples"
set stages [study::case_stages {tt} {100mhz} {50} 2 {tt} {50}]
set state [study::point_state {tt_100mhz {0.40 0.41} tt_100mhz_s1 {0.3401 0.40} tt_100mhz_s2 {0.4599 0.40}} $stages 0v4]
check "samples just inside both ends are good" {$state eq "good"} $state
set state [study::point_state {tt_100mhz {0.40 0.41} tt_100mhz_s1 {0.40 0.3399} tt_100mhz_s2 {0.40 0.40}} $stages 0v4]
check "a sample at 0.3399 V is bad" {$state eq "bad"} $state
set state [study::point_state {tt_100mhz {0.40 0.41} tt_100mhz_s1 {0.40 0.40} tt_100mhz_s2 {0.4601 0.40}} $stages 0v4]
check "a sample at 0.4601 V is bad" {$state eq "bad"} $state
set state [study::point_state {tt_100mhz_s1 {0.40} tt_100mhz_s2 {0.30 0.40} tt_100mhz {0.40}} $stages 0v4]
check "a low sample counts in any order" {$state eq "bad"} $state
set state [study::point_state {tt_100mhz {0.40 0.41}} $stages 0v4]
check "a point without its samples waits for stage 1" {$state eq "1"} $state
set state [study::point_state {tt_100mhz_s1 {0.40} tt_100mhz_s2 {0.40}} $stages 0v4]
check "a point without its nominal run waits for stage 0" {$state eq "0"} $state
set state [study::point_state {tt_100mhz {0.40} tt_100mhz_s1 {0.33}} $stages 0v4]
check "one bad sample is enough, the other may wait" {$state eq "bad"} $state
check "a garbled sample swing fails" {[catch {study::point_state {tt_100mhz {0.40} tt_100mhz_s1 {0.40 abc} tt_100mhz_s2 {0.40}} $stages 0v4}]}
check "a sample with no swings fails" {[catch {study::point_state {tt_100mhz {0.40} tt_100mhz_s1 {} tt_100mhz_s2 {0.40}} $stages 0v4}]}

# Window search over points whose swings include samples
set table [dict create 1.75 {0.45 0.4601} 2.00 {0.40 0.39} 2.25 {0.36 0.3399}]
check "samples just past both ends leave only the anchor" {[study::window $table 0v4 2.00] eq {2.00 2.00}} [study::window $table 0v4 2.00]
set table [dict create 1.75 {0.45 0.4599} 2.00 {0.40 0.39} 2.25 {0.36 0.3401}]
check "samples just inside both ends keep the window" {[study::window $table 0v4 2.00] eq {1.75 2.25}} [study::window $table 0v4 2.00]

# Decks of a sample and of the nominal run
puts "study samples: decks"
set text [study::deck ss 0v4 100mhz 2.00 cells.spice candidate.spice study_x 200 7]
check "an ss sample draws the mismatch libraries" {[string match "*cornerMOSlv.lib mos_ss_mismatch*" $text] && [string match "*res_wcs_mismatch*" $text] && [string match "*cap_wcs_mismatch*" $text] && [string match "*hbt_typ_mismatch*" $text]} $text
check "a sample's seed is its number" {[string match "*.option seed=7\n*" $text]} $text
check "a 200 ps edge sets tclk" {[string match "*tclk=200p *" $text]} $text
set text [study::deck tt 0v4 100mhz 2.00 cells.spice candidate.spice study_x]
check "the nominal deck keeps the first round's models, seed and edge" {[string match "*cornerMOSlv.lib mos_tt\n*" $text] && [string match "*.option seed=1\n*" $text] && [string match "*tclk=50p *" $text] && ![string match "*mismatch*" $text]} $text
check "a garbled edge fails" {[catch {study::deck tt 0v4 100mhz 2.00 c c d 5x}]}
check "a garbled sample number fails" {[catch {study::deck tt 0v4 100mhz 2.00 c c d 50 -1}]}

# First level of the unchanged XOR or of the candidate
puts "study samples: first level"
set unchanged [study::deck tt 0v4 100mhz 2.00 cells.spice candidate.spice study_x]
set own [study::deck tt 0v4 100mhz 2.00 cells.spice candidate.spice study_x 50 0 candidate]
check "the first level is the unchanged XOR by default" {[regexp -line {^xfirst_a .* dycml_xor2_1$} $unchanged] && [regexp -line {^xfirst_b .* dycml_xor2_1$} $unchanged]} $unchanged
check "the first level can be the candidate" {[regexp -line {^xfirst_a .* study_x$} $own] && [regexp -line {^xfirst_b .* study_x$} $own] && [regexp -line {^xdut .* study_x$} $own]} $own
check "a garbled first level fails" {[catch {study::deck tt 0v4 100mhz 2.00 c c d 50 0 own}]}

# Runner with a stand-in ngspice whose sample runs fail or are garbled
# The stand-in copies clean waveforms for nominal decks, so that the
# samples of the anchor are reached.
puts "study samples: runner with failed and garbled samples"
set waves_folder [file join $samples_scratch waves]
file mkdir $waves_folder
set good {0.40 1e-9 0.0 0.5e-9 1}
waves::write [file join $waves_folder swing_0v4_100mhz.txt] [list $good $good $good $good]
waves::write [file join $waves_folder swing_0v4_10mhz.txt] [list $good $good $good $good]
waves::write [file join $waves_folder energy_0v4.txt] [list $good $good $good $good] {20 20 20 20}
file copy -force [file join tests cases garbled_wave.txt] [file join $waves_folder garbled.txt]
set bin [file join $samples_scratch bin]
file mkdir $bin
char::write_file [file join $bin ngspice] [join {
    "#!/usr/bin/env tclsh"
    "set text [read [open run.sp]]"
    "set sample [string match *mismatch* $text]"
    "if {$sample && $env(STUDY_FAKE) eq \"fail\"} {puts {fake ngspice: failed}; exit 1}"
    "foreach {- name} [regexp -all -inline -line {^wrdata (\\S+)} $text] {"
    "    set source [expr {$sample ? \"garbled.txt\" : $name}]"
    "    file copy -force [file join $env(STUDY_WAVES) $source] $name"
    "}"
} \n]\n
file attributes [file join $bin ngspice] -permissions 0755
set saved_path $env(PATH)
set env(PATH) "$bin:$saved_path"
set env(STUDY_WAVES) $waves_folder
set netlist [file join build extracted dycml_xor2_1.spice]
if {![file exists $netlist]} {
    puts "  extracting dycml_xor2_1"
    catch {exec signoff extract signoff/dycml.toml dycml_xor2_1 2>@1} log
}
foreach mode {fail garbled} {
    set env(STUDY_FAKE) $mode
    set code [catch {exec tclsh [file join study load_window.tcl] -jobs 2 -only baseline -loads 2 -samples 1 -sample_corners tt \
        -netlist $netlist -runs [file join $samples_scratch runs_$mode] 2>@1} output]
    check "a $mode sample run stops the runner" {$code != 0 && [string match "*_s1_2.00*" $output] && [string match "*stopped*" $output]} $output
}
set env(PATH) $saved_path
unset env(STUDY_WAVES) env(STUDY_FAKE)

# Runner that samples the window's ends only
# The stand-in gives every nominal deck a swing in band and the samples
# of one load, or of every load, one below it. Samples out at the heavy
# end move it in by one load, and samples out everywhere leave no window.
puts "study samples: runner with samples at the ends"
set ends_waves [file join $samples_scratch ends_waves]
file mkdir $ends_waves
foreach {setting fall bad} {0v4 0.40 0.30 0v8 0.80 0.60} {
    set good_case [list $fall 1e-9 0.0 0.5e-9 1]
    set bad_case [list $bad 1e-9 0.0 0.5e-9 1]
    foreach rate {100mhz 10mhz} {
        waves::write [file join $ends_waves swing_${setting}_$rate.txt] [list $good_case $good_case $good_case $good_case]
        waves::write [file join $ends_waves bad_swing_${setting}_$rate.txt] [list $bad_case $bad_case $bad_case $bad_case]
    }
    waves::write [file join $ends_waves energy_$setting.txt] [list $good_case $good_case $good_case $good_case] {20 20 20 20}
    file copy -force [file join $ends_waves energy_$setting.txt] [file join $ends_waves bad_energy_$setting.txt]
}
char::write_file [file join $bin ngspice] [join {
    "#!/usr/bin/env tclsh"
    "set text [read [open run.sp]]"
    "set pattern \"*\$env(STUDY_BAD) fF*mismatch*\""
    "set prefix [expr {[string match $pattern $text] ? {bad_} : {}}]"
    "foreach {- name} [regexp -all -inline -line {^wrdata (\\S+)} $text] {"
    "    file copy -force [file join $env(STUDY_WAVES) $prefix$name] $name"
    "}"
} \n]\n
set env(PATH) "$bin:$saved_path"
set env(STUDY_WAVES) $ends_waves
foreach {bad expected} {5.60 "1.50-3.00" "" "none"} {
    set env(STUDY_BAD) $bad
    set runs [file join $samples_scratch runs_ends_all]
    if {$bad ne ""} {
        set runs [file join $samples_scratch runs_ends_$bad]
    }
    set code [catch {exec tclsh [file join study load_window.tcl] -jobs 2 -only baseline -loads "1.5 2 3 5.6" -samples 1 \
        -sample_corners tt -sample_at ends -netlist $netlist -runs $runs 2>@1} output]
    set summary [expr {[file exists [file join $runs summary.txt]] ? [study::read_file [file join $runs summary.txt]] : ""}]
    check "samples out at $bad fF leave the window $expected" {$code == 0 && [regexp -line "^baseline +$expected " $summary]} "$output $summary"
}
set folders [glob -nocomplain -tails -directory [file join $samples_scratch runs_ends_5.60 baseline] *_s1_*]
check "samples run at the ends and not inside the window" {[llength [lsearch -all $folders *_2.00]] == 0 && [llength [lsearch -all $folders *_1.50]] > 0 && [llength [lsearch -all $folders *_3.00]] > 0} $folders
check "a bad -sample_at fails" {[catch {exec tclsh [file join study load_window.tcl] -sample_at middle 2>@1}]}
check "a capacitor as -heavy fails" {[catch {exec tclsh [file join study load_window.tcl] -heavy 5.6 2>@1}]}
set env(PATH) $saved_path
unset env(STUDY_WAVES) env(STUDY_BAD)
