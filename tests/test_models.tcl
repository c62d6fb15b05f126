# Tests of the DyCML Verilog models

set models_scratch [file join build tests models]
file delete -force $models_scratch
file mkdir $models_scratch
set models_bench [file join tests cases models_chain.v]
set models_files [list [file join cells dycml_xor2_1 dycml_xor2_1.v] [file join cells dycml_buf_1 dycml_buf_1.v]]

# Read the bench's transcript into chain rows and single-gate cases
# Every line must be a chain row, a single-gate case or the finish note.
proc read_models_transcript {text} {
    set chain {}
    set single [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "*\$finish called*" $line]} {
            continue
        }
        if {[regexp {^chain (\d+) ([01]{3}) (low|high)((?: [01xz]){8})$} $line -> cycle data phase outputs]} {
            lappend chain [dict create cycle $cycle data $data phase $phase outputs [string trim $outputs]]
        } elseif {[regexp {^single (\w+) ([01xz]) ([01xz])$} $line -> name x x_n]} {
            dict set single $name "$x $x_n"
        } else {
            error "unparsed line in the models' transcript: $line"
        }
    }
    if {[llength $chain] != 16} {
        error "the models' transcript holds [llength $chain] chain rows, not 16"
    }
    foreach name {held before after precharge a_both_high a_both_low b_both_high b_unknown} {
        if {![dict exists $single $name]} {
            error "the models' transcript lacks the single-gate case $name"
        }
    }
    return [list $chain $single]
}

# Compile and run the bench with the shipped models
proc run_models_bench {} {
    global models_scratch models_bench models_files
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set binary [file join $models_scratch chain.vvp]
    exec iverilog -g2005 -o $binary $models_bench {*}$models_files 2>@1
    return [exec vvp -n $binary 2>@1]
}

# Garbled and cut transcripts are refused
set good_row "chain 0 000 low 1 1 1 1 1 1 1 1"
check "a garbled transcript line is refused" {[catch {read_models_transcript "$good_row\nchain 0 000 high 1 1 q 1"}]}
check "a transcript cut short is refused" {[catch {read_models_transcript $good_row}]}

# Simulate the chained gates
puts "  simulating the chained gate models with Icarus Verilog"
set models_ran [expr {![catch {run_models_bench} transcript]}]
check "Icarus Verilog runs the models' bench" {$models_ran} $transcript
set models_read 0
if {$models_ran} {
    set models_read [expr {![catch {read_models_transcript $transcript} parsed]}]
    check "the bench prints every row" {$models_read} $parsed
}
if {$models_read} {
    lassign $parsed chain single

    # Collect the outputs by phase and rail
    set precharged 1
    set same_unknown 1
    set later_right 1
    set later_detail {}
    foreach row $chain {
        lassign [dict get $row outputs] same_buf same_buf_n same_xor same_xor_n later_buf later_buf_n later_xor later_xor_n
        lassign [split [dict get $row data] ""] a b c
        if {[dict get $row phase] eq "low"} {
            if {[dict get $row outputs] ne "1 1 1 1 1 1 1 1"} {
                set precharged 0
            }
            continue
        }
        if {"$same_buf$same_buf_n$same_xor$same_xor_n" ne "xxxx"} {
            set same_unknown 0
        }
        set buffered [expr {$a ^ $b}]
        set crossed [expr {$a ^ $c}]
        if {"$later_buf $later_buf_n $later_xor $later_xor_n" ne "$buffered [expr {!$buffered}] $crossed [expr {!$crossed}]"} {
            set later_right 0
            lappend later_detail [dict get $row cycle]
        }
    }
    check "second gates precharge both rails while CLK is low" {$precharged}
    check "second gates on the first gates' rail give unknown outputs" {$same_unknown}
    check "second gates on a rail td later compute their function" {$later_right} $later_detail

    # Single gate cases
    check "outputs hold when A falls during the evaluation" {[dict get $single held] eq "1 0"} [dict get $single held]
    check "a change 10 ps before the rise is taken" {[dict get $single before] eq "0 1"} [dict get $single before]
    check "a change 10 ps after the rise is not taken" {[dict get $single after] eq "0 1"} [dict get $single after]
    check "both outputs are high while CLK is low" {[dict get $single precharge] eq "1 1"} [dict get $single precharge]
    foreach name {a_both_high a_both_low b_both_high b_unknown} {
        check "a pair that is not complementary gives unknown outputs ($name)" {[dict get $single $name] eq "x x"} [dict get $single $name]
    }
}
