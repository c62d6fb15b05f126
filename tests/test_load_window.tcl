# Tests of the load-window check

set window_script [file join flow load_window.tcl]
set window_scratch [file normalize [file join build tests load_window]]
file delete -force $window_scratch
file mkdir $window_scratch

# Read a case file
proc window_read {name} {
    set handle [open [file join tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a changed copy of a case file, failing loudly when a change misses
proc window_write {name changes} {
    global window_scratch
    set text [window_read $name]
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "the case $name has no '$old' to change"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $window_scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run the check on the block case with changes to its files
# The case keeps its own window data, so that the kit's data file can follow
# the cells.
proc window_run {args} {
    global window_script
    set options [dict create spef {} def {} pending {} verilog {} extra {}]
    foreach {key value} $args {
        dict set options $key $value
    }
    set command [list tclsh $window_script \
        -verilog [window_write load_window_block.v [dict get $options verilog]] \
        -spef [window_write load_window_block.spef [dict get $options spef]] \
        -def [window_write load_window_block.def [dict get $options def]] \
        -pending [window_write load_window_pending [dict get $options pending]] \
        -windows [file join tests cases load_window_windows.tcl] \
        {*}[dict get $options extra]]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# Change the wiring of x3_out or x3_out_n to a total in fF
# The ground capacitance of one node takes up the change, so the total
# still equals the sum of the net's capacitances.
proc window_wiring {net total} {
    if {$net eq "x3_out"} {
        set ground [expr {($total - 1.2) * 1e-3}]
        return [list "*D_NET *20 0.002" "*D_NET *20 [expr {$total * 1e-3}]" "2 *20:2 0.0008" "2 *20:2 $ground"]
    }
    set ground [expr {($total - 1.22) * 1e-3}]
    return [list "*D_NET *21 0.00205" "*D_NET *21 [expr {$total * 1e-3}]" "2 *21:2 0.00083" "2 *21:2 $ground"]
}

proc window_line {output pattern} {
    foreach line [split $output "\n"] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return ""
}

# Check the block case
puts "  checking the block case"
lassign [window_run] code output
check "the block case passes with its misses listed" {$code == 0 && [string match "*LOAD WINDOW PASS*" $output]} $output
check "it counts the nets and pairs" {[string match "*8 nets, 3 passed, 5 missed and were listed; 4 pairs, 3 passed, 1 missed and were listed; 0 failures*" $output]} $output
check "an A input counts at its bench load" {[string match "*net x0_out, driver x0/X, 1 xor A, wiring 0.520 fF, load 2.900 fF, *miss, listed" [window_line $output "*net x0_out,*"]]} $output
check "a B input counts at its bench load" {[string match "*1 xor B, wiring 0.700 fF, load 5.310 fF,*" [window_line $output "*net x1_out,*"]]} $output
check "a kit input counts at its ss Liberty capacitance" {[string match "*1 kit sg13g2_buf_1/A, wiring 0.050 fF, load 2.165 fF, *pass" [window_line $output "*net x2_out,*"]]} $output
check "the hand check takes the longest net" {[string match "*hand check of x3_out, 20.00 um routed (Metal2 20.00 um), tech LEF 1.860 fF, SPEF 1.800 fF to ground*pass" [window_line $output "*hand check*"]]} $output

# Try each end of the window
foreach {total verdict} {1.749 fail 1.751 pass 2.249 pass 2.251 fail} {
    lassign [window_run spef [window_wiring x3_out $total]] code output
    set line [window_line $output "*net x3_out,*"]
    if {$verdict eq "pass"} {
        check "a net of $total fF passes" {$code == 0 && [string match "*, pass" $line]} $output
    } else {
        check "a net of $total fF fails as an unlisted miss" {$code != 0 && [string match "*miss, not listed" $line]} $output
    }
}

# Try pairs on each side of 0.4 fF, each net the heavier in turn
foreach {heavy light} {x3_out x3_out_n x3_out_n x3_out} {
    foreach {difference verdict} {0.39 pass 0.41 fail} {
        set changes [concat [window_wiring $light 1.80] [window_wiring $heavy [expr {1.80 + $difference}]]]
        lassign [window_run spef $changes] code output
        set line [window_line $output "*pair x3,*"]
        if {$verdict eq "pass"} {
            check "a pair $difference fF apart with $heavy heavier passes" {$code == 0 && [string match "*difference [format %.3f $difference] fF*, pass" $line]} $output
        } else {
            check "a pair $difference fF apart with $heavy heavier fails" {$code != 0 && [string match "*difference [format %.3f $difference] fF*miss, not listed" $line]} $output
        }
    }
}

# Pick the longer net for the hand check in either order
lassign [window_run def {"( 60480 30000 ) ( * 49500 )" "( 60480 30000 ) ( * 50500 )"}] code output
check "the hand check takes x3_out_n once it is longer" {$code == 0 && [string match "*hand check of x3_out_n, 20.50 um*pass" [window_line $output "*hand check*"]]} $output

# Try each end of the hand check's tolerance
foreach {end ratio verdict} {42987 1.49 pass 42815 1.51 fail 61720 0.61 pass 62800 0.59 fail} {
    lassign [window_run def [list "( 60000 30000 ) ( * 50000 )" "( 60000 30000 ) ( * $end )"] extra {-hand x3_out}] code output
    set line [window_line $output "*hand check*"]
    if {$verdict eq "pass"} {
        check "a hand ratio of $ratio passes" {$code == 0 && [string match "*ratio $ratio,*pass" $line]} $output
    } else {
        check "a hand ratio of $ratio fails" {$code != 0 && [string match "*ratio $ratio,*fail" $line]} $output
    }
}

# Check the pending rows
lassign [window_run pending {"release:routed:load_window:x0_out " "release:routed:load_window:x0_out_elsewhere "}] code output
check "an unlisted miss fails" {$code != 0 && [string match "*miss, not listed" [window_line $output "*net x0_out,*"]]} $output
check "a row for a net that is not there is stale" {[string match "*x0_out_elsewhere lists a miss that is not there*" $output]} $output
lassign [window_run pending {"release:routed:load_window_pair:x2 " "release:routed:load_window_pair:x2 0.57 fF\nrelease:routed:load_window:x3_out 2.00 fF, listed although it passes\n#"}] code output
check "a row over a passing net is stale" {$code != 0 && [string match "*release:routed:load_window:x3_out lists a miss that is not there*" $output]} $output
lassign [window_run pending {"2.90 fF, one" "2.85 fF, one"}] code output
check "a row without the measured value fails" {$code != 0 && [string match "*listed without the measured 2.90 fF" [window_line $output "*net x0_out,*"]]} $output
lassign [window_run pending {"0.57 fF between" "0.5 fF between"}] code output
check "a pair row without the measured value fails" {$code != 0 && [string match "*listed without the measured 0.57 fF" [window_line $output "*pair x2,*"]]} $output
set code [catch {exec tclsh $window_script -verilog tests/cases/load_window_block.v -spef tests/cases/load_window_block.spef -def tests/cases/load_window_block.def 2>@1} output]
check "without a pending file every miss fails" {$code != 0 && [string match "*5 missed and were listed*" $output] == 0 && [string match "*miss, not listed*" $output]} $output

# Break the SPEF
set cut [string first "*D_NET *21 " [window_read load_window_block.spef]]
lassign [window_run spef [list [string range [window_read load_window_block.spef] $cut end] ""]] code output
check "a net missing from the SPEF fails" {$code != 0 && [string match "*the net x3_out_n is missing*" $output]} $output
lassign [window_run spef {"3 *14:3 0.00011" "3 *14:3 0.0x011"}] code output
check "a garbled capacitance fails" {$code != 0 && [string match "*can't read*" $output]} $output
lassign [window_run spef {"*D_NET *14 0.00052" "*D_NET *14 0.00104"}] code output
check "a total unlike the sum of its parts fails" {$code != 0 && [string match "*add up to*" $output]} $output
lassign [window_run spef [list [string range [window_read load_window_block.spef] [expr {[string last "*RES" [window_read load_window_block.spef]]}] end] "*RES\n"]] code output
check "a SPEF that ends inside a net fails" {$code != 0 && [string match "*never ended*" $output]} $output
lassign [window_run spef {{"PIN_CAP NONE"} {"PIN_CAP ALL"}}] code output
check "a SPEF that may hold pin capacitance fails" {$code != 0 && [string match "*PIN_CAP NONE*" $output]} $output
lassign [window_run spef {"*I *35:A I *D dycml_xor2_1\n" ""}] code output
check "a SPEF net unlike the Verilog's fails" {$code != 0 && [string match "*but the Verilog joins*" $output]} $output
lassign [window_run spef {"*C_UNIT 1 PF" "*C_UNIT 1 NF"}] code output
check "an unknown capacitance unit fails" {$code != 0 && [string match "*capacitance unit*" $output]} $output

# Break the Verilog and the DEF
lassign [window_run verilog {".A(x0_out)," ".A(\{x0_out\}),"}] code output
check "a connection the reader does not know fails" {$code != 0 && [string match "*which is not read*" $output]} $output
lassign [window_run verilog {"dycml_xor2_1 x3 (.A(data4)," "dycml_xor2_1 x3 (data4,"}] code output
check "a positional connection fails" {$code != 0 && [string match "*by position*" $output]} $output
lassign [window_run def {"( 60000 30000 ) ( * 50000 )" "( 60000 30000 ) ( * 5x000 )"}] code output
check "a garbled DEF point fails" {$code != 0 && [string match "*can't read the point*" $output]} $output
lassign [window_run def {"END NETS" "END NOTHING"}] code output
check "a DEF without its NETS section fails" {$code != 0 && [string match "*no NETS section*" $output]} $output

lassign [window_run verilog {"dycml_xor2_1 x" "other_xor2 x"}] code output
check "a block without DyCML outputs fails" {$code != 0 && [string match "*no net is driven by a DyCML output*" $output]} $output

# Leave out files
set code [catch {exec tclsh $window_script -verilog tests/cases/load_window_block.v -spef [file join $window_scratch absent.spef] -def tests/cases/load_window_block.def 2>@1} output]
check "a missing SPEF fails" {$code != 0 && [string match "*no SPEF file*" $output]} $output
set code [catch {exec tclsh $window_script -verilog [file join $window_scratch absent.v] -spef tests/cases/load_window_block.spef -def tests/cases/load_window_block.def 2>@1} output]
check "a missing Verilog fails" {$code != 0 && [string match "*no Verilog file*" $output]} $output
set code [catch {exec tclsh $window_script -verilog tests/cases/load_window_block.v -spef tests/cases/load_window_block.spef -def [file join $window_scratch absent.def] 2>@1} output]
check "a missing DEF fails" {$code != 0 && [string match "*no DEF file*" $output]} $output
lassign [window_run extra [list -pending [file join $window_scratch absent_pending]]] code output
check "a missing pending file fails" {$code != 0 && [string match "*no pending file*" $output]} $output
set wrong_kit [file join $env(PDK_ROOT) nokit libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]
lassign [window_run extra [list -liberty $wrong_kit]] code output
check "a Liberty of the kit nokit fails" {$code != 0 && [string match "*no Liberty file*" $output]} $output
set code [catch {exec tclsh $window_script -verilog tests/cases/load_window_block.v 2>@1} output]
check "a check without its SPEF and DEF fails" {$code != 0 && [string match "*give -spef*" $output]} $output

# Make the window data disagree with itself
set windows [file join $window_scratch load_windows.tcl]
set handle [open [file join tests cases load_window_windows.tcl] r]
set text [read $handle]
close $handle
set handle [open $windows w]
puts -nonewline $handle [string map {"metal2_um {18.8 24.2}" "metal2_um {18.8 25.2}"} $text]
close $handle
lassign [window_run extra [list -windows $windows]] code output
check "a window whose wire and fF disagree fails" {$code != 0 && [string match "*by kind comes to*" $output]} $output
set handle [open $windows w]
puts -nonewline $handle [string map {"corner ss" "corner tt"} $text]
close $handle
lassign [window_run extra [list -windows $windows]] code output
check "an input load from another corner than ss fails" {$code != 0 && [string match "*not ss*" $output]} $output

# Compare the kept input loads with a run's figures
# The case's data file keeps 2.38 fF for A and 4.61 fF for B at ss.
proc window_figures {a_load b_load {extra ""}} {
    global window_scratch
    set path [file join $window_scratch values.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist"
    puts $handle "xor2_input_load_a,tt,2.39,fF,layout"
    puts $handle "xor2_input_load_a,ss,$a_load,fF,layout"
    puts $handle "xor2_input_load_b,ss,$b_load,fF,layout"
    if {$extra ne ""} {
        puts $handle $extra
    }
    close $handle
    return $path
}
lassign [window_run extra [list -figures [window_figures 2.38 4.61]]] code output
check "loads equal to the run's figures pass" {$code == 0 && [string match "*LOAD WINDOW PASS*" $output]} $output
foreach {a_load b_load verdict} {2.3565 4.61 pass 2.3560 4.61 fail 2.38 4.6560 pass 2.38 4.6570 fail} {
    lassign [window_run extra [list -figures [window_figures $a_load $b_load]]] code output
    if {$verdict eq "pass"} {
        check "loads within 1% of $a_load and $b_load fF pass" {$code == 0} $output
    } else {
        check "loads just past 1% of $a_load and $b_load fF fail" {$code != 0 && [string match "*differs from row*" $output]} $output
    }
}
lassign [window_run extra [list -figures [window_figures 2.38 4.61 "xor2_input_load_b,ss,4.61,fF,layout"]]] code output
check "two figures of one row fail" {$code != 0 && [string match "*2 values of row xor2_input_load_b at ss*" $output]} $output
lassign [window_run extra [list -figures [window_figures 2.38 four]]] code output
check "a garbled figure fails" {$code != 0 && [string match "*not a number*" $output]} $output
lassign [window_run extra [list -figures [file join $window_scratch no_values.csv]]] code output
check "a missing figures file fails" {$code != 0 && [string match "*no figures file*" $output]} $output
