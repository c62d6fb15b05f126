# Load-window study procedures

# Read the kit's corners and the ngspice runner of the characteriser
source [file join [file dirname [file dirname [file normalize [info script]]]] char corners.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval study {

    # Project folder, known while this file is read
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figure_script [file join $root benches dycml_figures.tcl]

    # Band of the 0.4 V setting and of the 0.8 V setting
    variable bands [dict create 0v4 {0.34 0.46} 0v8 {0.68 0.92}]


    # Model lines of signoff's mismatch samples at each corner
    # signoff's samples rows draw the kit's mismatch libraries at tt with
    # seeds 1 to 30, one seed a sample. The ss lines take the same form.
    variable sample_corners [dict create \
        tt {
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt}
            {.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib}
        } \
        ss {
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch}
            {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss}
            {.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib}
        }]

    # CLK edge of the first round, in ps
    variable reference_edge 50

    # Clock period, simulated span and largest step of each rate
    # The 100 MHz runs go to 60 ns, as the energy bench does, so that the
    # charge meter has three whole cycles. The fifth evaluation ends past
    # the span either way, so the swing figures are those of the window bench.
    variable rates [dict create \
        100mhz [dict create period 10n stop 60n step 50p] \
        10mhz [dict create period 100n stop 501n step 200p]]

    # Allowance for the contacted diffusion on both sides of a device, in um
    variable contact_allowance 0.68

    # Registered candidates, in order
    variable candidates {}

    # Register one candidate variant
    proc candidate {family name description edits} {
        variable candidates
        foreach known $candidates {
            if {[dict get $known name] eq $name} {
                error "candidate $name is registered twice"
            }
        }
        lappend candidates [dict create family $family name $name \
            description $description edits $edits]
    }


    # Return a corner's model lines with the kit folder written out
    # Sample 0 is the nominal run, any other the mismatch sample of that seed.
    proc model_lines {corner {sample 0}} {
        variable sample_corners
        set models [dict get [char::corner $corner] models]
        if {![string is integer -strict $sample] || $sample < 0} {
            error "sample '$sample' is not a whole number"
        }
        if {$sample > 0} {
            set models [dict get $sample_corners $corner]
        }
        set root [char::kit_root]
        return [lmap line $models {
            string map [list {$PDK_ROOT} $root] $line
        }]
    }

    # Name one case of a load point
    # The first round's case, a nominal run with 50 ps edges, keeps its
    # short name, so that its run folders and figures stay where they were.
    proc case_key {corner rate edge sample} {
        variable reference_edge
        set key ${corner}_$rate
        if {$edge != $reference_edge} {
            append key _${edge}ps
        }
        if {$sample > 0} {
            append key _s$sample
        }
        return $key
    }

    # List the cases of a load point in two stages
    # The first stage holds the nominal runs at every edge, the second the
    # mismatch samples at the sample corners and edges. Each case is a dict.
    proc case_stages {corners rates edges samples sample_corners sample_edges} {
        set nominal {}
        foreach corner $corners {
            foreach rate $rates {
                foreach edge $edges {
                    lappend nominal [dict create corner $corner rate $rate edge $edge sample 0 \
                        key [case_key $corner $rate $edge 0]]
                }
            }
        }
        set drawn {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            foreach corner $sample_corners {
                foreach rate $rates {
                    foreach edge $sample_edges {
                        lappend drawn [dict create corner $corner rate $rate edge $edge sample $sample \
                            key [case_key $corner $rate $edge $sample]]
                    }
                }
            }
        }
        return [expr {[llength $drawn] ? [list $nominal $drawn] : [list $nominal]}]
    }

    # Judge one load point from the swings of its cases
    # The swings map each case key to its list of swings. Returns bad when
    # any swing of a finished case is out of band, the index of the first
    # stage with a case not yet run, or good when every case is in band.
    proc point_state {swings stages setting} {
        set pending -1
        set index 0
        foreach stage $stages {
            foreach case $stage {
                set key [dict get $case key]
                if {![dict exists $swings $key]} {
                    if {$pending < 0} {
                        set pending $index
                    }
                    continue
                }
                set list [dict get $swings $key]
                if {[llength $list] == 0} {
                    error "case $key has no swings"
                }
                if {![all_in_band $setting $list "of case $key"]} {
                    return bad
                }
            }
            incr index
        }
        return [expr {$pending < 0 ? "good" : $pending}]
    }

    # Read a whole file
    proc read_file {path} {
        if {![file readable $path]} {
            error "no file $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }


    # Convert a SPICE number with a unit prefix to a plain number
    proc number {word} {
        if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*$} $word -> mantissa prefix]} {
            error "'$word' is not a SPICE number"
        }
        set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
        set prefix [string tolower $prefix]
        if {$prefix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scale $prefix]}]
    }

    # Split the extracted subcircuit into its header, device lines and the rest
    proc parse_subckt {text cell} {
        set header ""
        set devices {}
        set others {}
        set inside 0
        foreach line [split $text "\n"] {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set header $line
                set inside 1
                continue
            }
            if {!$inside} {
                continue
            }
            if {[regexp -nocase {^\.ends} $line]} {
                set inside 0
                continue
            }
            if {[regexp {^\+} $line]} {
                error "continued lines are not handled: $line"
            }
            if {[regexp -nocase {^x\S*\s} $line]} {
                lappend devices [regexp -all -inline {\S+} $line]
            } elseif {[string trim $line] ne ""} {
                lappend others $line
            }
        }
        if {$header eq ""} {
            error "no subcircuit $cell in the netlist"
        }
        if {[llength $devices] == 0} {
            error "subcircuit $cell has no devices"
        }
        return [list $header $devices $others]
    }

    # Devices named by their role, as gate node and channel nodes
    variable roles [dict create]

    # Name a device by its gate node and the two nodes of its channel
    # Magic numbers the extracted devices afresh with every drawing, so a
    # candidate names a device by role, which stays with the circuit.
    proc role {name gate channel} {
        variable roles
        if {[llength $channel] != 2} {
            error "role $name needs two channel nodes, not '$channel'"
        }
        dict set roles $name [list $gate $channel]
    }

    # Find a device's words by its name, or by @role
    proc find_device {devices name} {
        if {[string index $name 0] eq "@"} {
            set found [find_devices $devices $name]
            if {[llength $found] > 1} {
                set names [lmap index $found {lindex $devices $index 0}]
                error "role [string range $name 1 end] matches [llength $found] devices: [join $names {, }]"
            }
            return [lindex $found 0]
        }
        set index 0
        foreach words $devices {
            if {[string equal -nocase [lindex $words 0] $name]} {
                return $index
            }
            incr index
        }
        error "no device $name in the netlist"
    }

    # Find every device that a role names, at least one
    # A removed group, such as C1b drawn as two devices, shares one role.
    proc find_devices {devices name} {
        variable roles
        if {[string index $name 0] ne "@"} {
            return [list [find_device $devices $name]]
        }
        set role [string range $name 1 end]
        if {![dict exists $roles $role]} {
            error "no role $role"
        }
        lassign [dict get $roles $role] gate channel
        set channel [lsort [string tolower $channel]]
        set found {}
        set index 0
        foreach words $devices {
            lassign $words - drain device_gate source
            if {[string equal -nocase $device_gate $gate]
                    && [lsort [string tolower [list $drain $source]]] eq $channel} {
                lappend found $index
            }
            incr index
        }
        if {[llength $found] == 0} {
            error "role $role matches no device"
        }
        return $found
    }

    # Drop the capacitors of nodes that no device touches any more
    # A removed device can leave a node held by capacitors alone, which
    # ngspice can't solve at the operating point.
    proc drop_orphans {header devices others} {
        set kept [dict create 0 1]
        foreach word [lrange [regexp -all -inline {\S+} $header] 2 end] {
            dict set kept [string tolower $word] 1
        }
        foreach words $devices {
            foreach node [lrange $words 1 4] {
                dict set kept [string tolower $node] 1
            }
        }
        set result {}
        foreach line $others {
            set words [regexp -all -inline {\S+} $line]
            if {[regexp -nocase {^c} [lindex $words 0]]} {
                if {![dict exists $kept [string tolower [lindex $words 1]]]
                        || ![dict exists $kept [string tolower [lindex $words 2]]]} {
                    continue
                }
            }
            lappend result $line
        }
        return $result
    }

    # Read or change one parameter word of a device
    proc parameter {words key} {
        foreach word $words {
            if {[regexp -nocase "^$key=(\\S+)$" $word -> value]} {
                return $value
            }
        }
        error "device [lindex $words 0] has no $key"
    }

    proc set_parameter {words key value} {
        set changed 0
        set result {}
        foreach word $words {
            if {[regexp -nocase "^$key=" $word]} {
                set word "$key=$value"
                set changed 1
            }
            lappend result $word
        }
        if {!$changed} {
            error "device [lindex $words 0] has no $key"
        }
        return $result
    }

    # Gate area of a device in um2
    proc gate_area {words} {
        expr {[number [parameter $words w]] * [number [parameter $words l]] * 1e12}
    }

    # Apply a candidate's edits to the extracted subcircuit
    # Returns the edited subcircuit under a new name, the added area in
    # um2 as gate area and contact allowance, and the added area of each
    # edited device by the name its edit gave. A resized device keeps its
    # extracted diffusion areas and perimeters, because Magic lumps a whole
    # node's diffusion on one of its devices.
    proc edit_netlist {text cell name edits} {
        variable contact_allowance
        lassign [parse_subckt $text $cell] header devices others
        set gate 0.0
        set contacts 0.0
        set removed 0
        set shares [dict create]
        foreach edit $edits {
            set operation [lindex $edit 0]
            switch -- $operation {
                size {
                    set index [find_device $devices [lindex $edit 1]]
                    set words [lindex $devices $index]
                    set before [gate_area $words]
                    set old_width [number [parameter $words w]]
                    foreach {key value} [lrange $edit 2 end] {
                        if {$key ni {w l}} {
                            error "size takes w and l, not $key"
                        }
                        set words [set_parameter $words $key $value]
                    }
                    set new_width [number [parameter $words w]]
                    set share [expr {[gate_area $words] - $before + ($new_width - $old_width) * 1e6 * $contact_allowance}]
                    set gate [expr {$gate + [gate_area $words] - $before}]
                    set contacts [expr {$contacts + ($new_width - $old_width) * 1e6 * $contact_allowance}]
                    set device [lindex $edit 1]
                    if {[dict exists $shares $device]} {
                        set share [expr {$share + [dict get $shares $device]}]
                    }
                    dict set shares $device $share
                    lset devices $index $words
                }
                add {
                    set words [regexp -all -inline {\S+} [lindex $edit 1]]
                    if {![regexp -nocase {^x} [lindex $words 0]]} {
                        error "an added device must be an instance line: [lindex $edit 1]"
                    }
                    if {![catch {find_device $devices [lindex $words 0]}]} {
                        error "device [lindex $words 0] already exists"
                    }
                    set width [expr {[number [parameter $words w]] * 1e6}]
                    set gate [expr {$gate + [gate_area $words]}]
                    set contacts [expr {$contacts + $width * $contact_allowance}]
                    dict set shares [lindex $words 0] [expr {[gate_area $words] + $width * $contact_allowance}]
                    lappend devices $words
                }
                remove {
                    # Take out every device of a role, and its area
                    set name_given [lindex $edit 1]
                    set share 0.0
                    foreach index [lsort -integer -decreasing [find_devices $devices $name_given]] {
                        set words [lindex $devices $index]
                        set width [expr {[number [parameter $words w]] * 1e6}]
                        set gate [expr {$gate - [gate_area $words]}]
                        set contacts [expr {$contacts - $width * $contact_allowance}]
                        set share [expr {$share - [gate_area $words] - $width * $contact_allowance}]
                        set devices [lreplace $devices $index $index]
                    }
                    dict set shares $name_given $share
                    set removed 1
                }
                connect {
                    lassign $edit - device terminal node
                    set position [lsearch -exact {d g s b} $terminal]
                    if {$position < 0} {
                        error "terminal must be d, g, s or b, not $terminal"
                    }
                    set index [find_device $devices $device]
                    lset devices $index [expr {$position + 1}] $node
                }
                move {
                    # Move the channel terminal that sits on one node
                    lassign $edit - device old_node new_node
                    set index [find_device $devices $device]
                    set words [lindex $devices $index]
                    set positions {}
                    foreach position {1 3} {
                        if {[string equal -nocase [lindex $words $position] $old_node]} {
                            lappend positions $position
                        }
                    }
                    if {[llength $positions] != 1} {
                        error "device [lindex $words 0] has [llength $positions] channel terminals on $old_node, not one"
                    }
                    lset devices $index [lindex $positions 0] $new_node
                }
                default {
                    error "unknown edit '$operation'"
                }
            }
        }

        # Write the subcircuit under its new name
        if {$removed} {
            set others [drop_orphans $header $devices $others]
        }
        regsub -nocase "^\\.subckt\\s+$cell" $header ".subckt $name" header
        set lines [list "* $name, the extracted $cell with the study's edits" $header]
        foreach words $devices {
            lappend lines [join $words " "]
        }
        lappend lines {*}$others ".ends $name"
        return [list "[join $lines \n]\n" $gate $contacts $shares]
    }

    # Read a load point, a capacitance in fF or gate inputs plus wire
    # A gate load such as 1B+10um stands for inputs of the candidate itself,
    # counted by kind, and Metal2 wire at wire_per_um for each um.
    proc parse_load {word} {
        variable wire_per_um
        if {[regexp {^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $word]} {
            if {$word <= 0} {
                error "load '$word' is not a positive number of fF"
            }
            return [dict create kind capacitor load $word]
        }
        set counts [dict create A 0 B 0]
        set wire 0.0
        set seen {}
        foreach token [split $word +] {
            if {[regexp {^([0-9]+)([AB])$} $token -> count kind]} {
                set name $kind
            } elseif {[regexp {^([0-9]+(?:\.[0-9]+)?)um$} $token -> length]} {
                set name wire
            } else {
                error "load '$word' is not a number of fF or inputs and wire such as 1B+10um"
            }
            if {$name in $seen} {
                error "load '$word' names $name twice"
            }
            lappend seen $name
            if {$name eq "wire"} {
                set wire [expr {double($length)}]
            } else {
                dict set counts $kind [scan $count %d]
            }
        }
        if {[dict get $counts A] + [dict get $counts B] == 0} {
            error "load '$word' names no input"
        }
        return [dict create kind gates a [dict get $counts A] b [dict get $counts B] \
            wire $wire wire_ff [expr {$wire * $wire_per_um}]]
    }

    # Write a deck of the window bench's form for one run
    # A sample draws the kit's mismatch libraries with its number as seed,
    # as signoff's samples rows do. The nominal run keeps seed 1.
    # The first level is the unchanged XOR, or with first set to candidate
    # the candidate itself, as in a block built from the changed cell.
    # The options dict may hold meter_cell and meters, which put the
    # instrumented copy of the candidate under test and write each meter's
    # charge, and sel_switch, which changes SEL while the gates are clocked.
    proc deck {corner setting rate load cells candidate_file dut {edge 50} {sample 0} {first unchanged} {options {}}} {
        variable rates
        set description [char::corner $corner]
        if {![string is double -strict $edge] || $edge <= 0} {
            error "CLK edge '$edge' is not a positive number of ps"
        }
        switch -- $first {
            unchanged {set first_cell dycml_xor2_1}
            candidate {set first_cell $dut}
            default {error "first level '$first' is not unchanged or candidate"}
        }
        foreach key [dict keys $options] {
            if {$key ni {meter_cell meter_file meters sel_switch}} {
                error "unknown deck option $key"
            }
        }
        set load_point [parse_load $load]
        set gates [expr {[dict get $load_point kind] eq "gates"}]
        set dut_cell [expr {[dict exists $options meter_cell] ? [dict get $options meter_cell] : $dut}]
        set meters [expr {[dict exists $options meters] ? [dict get $options meters] : {}}]
        set switching [expr {[dict exists $options sel_switch] && [dict get $options sel_switch]}]
        set sel [expr {$setting eq "0v8" ? 1 : 0}]
        set timing [dict get $rates $rate]
        set seed [expr {$sample > 0 ? $sample : 1}]
        set title "* load-window study, $dut at $corner, $setting, $rate, $load fF"
        if {$gates} {
            set title "* load-window study, $dut at $corner, $setting, $rate, $load"
        }
        if {$edge != 50 || $sample > 0} {
            append title ", ${edge} ps edges"
        }
        if {$sample > 0} {
            append title ", mismatch sample $sample"
        }
        set lines [list $title ""]
        lappend lines "* models of the corner" {*}[model_lines $corner $sample] ".option seed=$seed"
        lappend lines ".temp [dict get $description temperature]" \
            ".param vdd=[dict get $description vdd]" ""
        lappend lines "* $first first level and the candidate" ".include $cells" ".include $candidate_file"
        if {[dict exists $options meter_file]} {
            lappend lines ".include [dict get $options meter_file]"
        }
        lappend lines ""
        if {$gates} {
            lappend lines ".param per=[dict get $timing period] tclk=${edge}p td=2.5n lag=0.1n wire=[format %.4g [dict get $load_point wire_ff]]f sel=$sel hold=[expr {$sel ? 0.8 : 0.4}]" ""
        } else {
            lappend lines ".param per=[dict get $timing period] tclk=${edge}p td=2.5n lag=0.1n load=${load}f sel=$sel" ""
        }
        lappend lines "* supplies and select, with the candidate on its own supply" \
            "vdd vdd 0 {vdd}" "vdd_test vdd_test 0 {vdd}" "vss vss 0 0"
        if {$switching} {
            # Change SEL while both clocks are low, into the 0.8 V setting
            # before the fifth clock period and back before the ninth
            lappend lines \
                "vsel sel 0 pwl(0 {sel*vdd} {4*per+1n} {sel*vdd} {4*per+1.1n} {(1-sel)*vdd} {8*per+1n} {(1-sel)*vdd} {8*per+1.1n} {sel*vdd})" ""
        } else {
            lappend lines "vsel sel 0 {sel*vdd}" ""
        }
        lappend lines "* charge meter, one volt for each femtocoulomb drawn by the candidate" \
            "fmeter charge 0 vdd_test 1" "cmeter charge 0 1f" "rmeter charge 0 1e12" ""
        lappend lines "* clocks of the two levels by the clock-delay rule" \
            "vclk1 clk1 0 pulse(0 {vdd} {per/2} {tclk} {tclk} {per/2-tclk} {per})" \
            "vclk2 clk2 0 pulse(0 {vdd} {per/2+td} {tclk} {tclk} {per/2-td+lag-tclk} {per})"
        set load_clock clk2
        if {$gates && $rate eq "10mhz"} {
            lappend lines "vclk3 clk3 0 pulse(0 {vdd} {per/2+2*td} {tclk} {tclk} {per/2-2*td+2*lag-tclk} {per})"
            set load_clock clk3
        }
        lappend lines ""
        lappend lines "* data, changed while clk1 is low: (a, b) = 00 10 11 01 00" \
            "va a 0 pwl(0 0 {per+0.1n} 0 {per+0.15n} {vdd} {3*per+0.1n} {vdd} {3*per+0.15n} 0)" \
            "van a_n 0 pwl(0 {vdd} {per+0.1n} {vdd} {per+0.15n} 0 {3*per+0.1n} 0 {3*per+0.15n} {vdd})" \
            "vb b 0 pwl(0 0 {2*per+0.1n} 0 {2*per+0.15n} {vdd} {4*per+0.1n} {vdd} {4*per+0.15n} 0)" \
            "vbn b_n 0 pwl(0 {vdd} {2*per+0.1n} {vdd} {2*per+0.15n} 0 {4*per+0.1n} 0 {4*per+0.15n} {vdd})" ""
        lappend lines "* first level, each a buffer of one data bit" \
            "xfirst_a a a_n vss vdd in_a in_a_n clk1 sel vdd vss $first_cell" \
            "xfirst_b b b_n vss vdd in_b in_b_n clk1 sel vdd vss $first_cell" \
            "cin_a in_a 0 1.5f" "cin_a_n in_a_n 0 1.5f" "cin_b in_b 0 1.5f" "cin_b_n in_b_n 0 1.5f" ""
        lappend lines "* candidate under test" \
            "xdut in_a in_a_n in_b in_b_n x x_n clk2 sel vdd_test vss $dut_cell"
        if {$gates} {
            lappend lines "cwire x 0 {wire}" "cwire_n x_n 0 {wire}" ""

            # Load with inputs of the candidate on the rail that takes them
            # The other pair of each loading gate sits at true levels, the
            # low one at the swing of the setting, as a gate would give it.
            lappend lines "* loading gates, clocked on $load_clock, the other pair held" \
                "vheld_high held_high 0 {vdd}" "vheld_low held_low 0 {vdd-hold}"
            foreach kind {a b} {
                for {set i 1} {$i <= [dict get $load_point $kind]} {incr i} {
                    set output load_$kind$i
                    if {$kind eq "a"} {
                        set inputs "x x_n held_high held_low"
                    } else {
                        set inputs "held_high held_low x x_n"
                    }
                    lappend lines "xload_$kind$i $inputs $output ${output}_n $load_clock sel vdd vss $dut" \
                        "c$output $output 0 2f" "c${output}_n ${output}_n 0 2f"
                }
            }
            lappend lines ""
        } else {
            lappend lines "cx x 0 {load}" "cx_n x_n 0 {load}" ""
        }
        lappend lines ".control" "option method=gear reltol=1e-5 trtol=1"
        if {$switching} {
            lappend lines "tran 10p [format %.0f [expr {12 * [number [dict get $timing period]] * 1e9 + 1}]]n 0 [dict get $timing step]" \
                "wrdata window_${setting}_sel.txt v(clk2) v(a) v(b) v(x) v(x_n)"
        } else {
            lappend lines "tran 10p [dict get $timing stop] 0 [dict get $timing step]" \
                "wrdata swing_${setting}_$rate.txt v(clk2) v(a) v(b) v(x) v(x_n)"
            if {$corner eq "tt" && $rate eq "100mhz" || [llength $meters] > 0} {
                lappend lines "wrdata energy_$setting.txt v(clk2) v(a) v(b) v(x) v(x_n) v(charge)"
            }
        }
        foreach meter $meters {
            lappend lines "wrdata energy_${setting}_$meter.txt v(clk2) v(a) v(b) v(x) v(x_n) v(xdut.charge_$meter)"
        }
        lappend lines ".endc" ".end"
        return "[join $lines \n]\n"
    }

    # Copy the edited candidate with meters on the supplies of its parts
    # Each meter is a list of part, node, devices and sense. Every d, g or s
    # terminal of the named devices that sits on the node moves to a node of
    # the part, fed through a zero-volt source whose charge the part's meter
    # integrates, one volt for each fC. A sense of positive counts only the
    # charge that flows in, which is what a gate capacitance takes from the
    # clock's supply on each rising edge.
    proc instrument {text cell name meters} {
        lassign [parse_subckt $text $cell] header devices others
        set added {}
        set parts {}
        foreach meter $meters {
            if {[llength $meter] != 4} {
                error "a meter needs part, node, devices and sense, not '$meter'"
            }
            lassign $meter part node names sense
            if {![regexp {^[a-z]+$} $part] || $part in $parts} {
                error "meter part '$part' is not a new lower-case word"
            }
            if {$sense ni {net positive}} {
                error "meter $part counts net or positive charge, not '$sense'"
            }
            lappend parts $part
            set moved 0
            foreach device $names {
                set index [find_device $devices $device]
                set words [lindex $devices $index]
                foreach position {1 2 3} {
                    if {[string equal -nocase [lindex $words $position] $node]} {
                        lset words $position ${node}_$part
                        incr moved
                    }
                }
                lset devices $index $words
            }
            if {$moved == 0} {
                error "meter $part moves no terminal off $node"
            }
            lappend added "vmeter_$part $node ${node}_$part 0"
            if {$sense eq "positive"} {
                lappend added "bmeter_$part 0 charge_$part i=max(i(vmeter_$part),0)"
            } else {
                lappend added "fmeter_$part 0 charge_$part vmeter_$part 1"
            }
            lappend added "cmeter_$part charge_$part 0 1f" "rmeter_$part charge_$part 0 1e12"
        }
        regsub -nocase "^\\.subckt\\s+$cell" $header ".subckt $name" header
        set lines [list "* $name, $cell with a charge meter on each part" $header]
        foreach words $devices {
            lappend lines [join $words " "]
        }
        lappend lines {*}$added {*}$others ".ends $name"
        return "[join $lines \n]\n"
    }

    # Read the figures of one waveform file through the bench figure script
    proc figures {folder name} {
        global env
        variable figure_script
        set script $figure_script
        set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
        set env(SIGNOFF_DIR) $folder
        set code [catch {exec tclsh $script $name 2>@1} output]
        if {$saved eq ""} {
            unset env(SIGNOFF_DIR)
        } else {
            set env(SIGNOFF_DIR) $saved
        }
        if {$code} {
            error "the figures of $folder/$name could not be read: $output"
        }
        set found [dict create]
        foreach line [split $output "\n"] {
            if {[regexp {^dycml_figures: reading } $line]} {
                continue
            }
            if {![regexp {^(\w+) = (\S+)$} $line -> key value] || ![string is double -strict $value]} {
                error "the figures of $folder/$name hold an unparsed line: $line"
            }
            dict lappend found $key $value
        }
        if {[dict size $found] == 0} {
            error "the figures of $folder/$name are empty"
        }
        return $found
    }

    # Check that a swing lies in the band of its setting
    proc in_band {setting swing} {
        variable bands
        lassign [dict get $bands $setting] low high
        expr {$swing >= $low && $swing <= $high}
    }

    # Check that every swing of a list lies in the band
    # A word that is not a number fails, named by where it came from.
    proc all_in_band {setting swings where} {
        set good 1
        foreach swing $swings {
            if {![string is double -strict $swing]} {
                error "swing '$swing' $where is not a number"
            }
            if {![in_band $setting $swing]} {
                set good 0
            }
        }
        return $good
    }

    # Find the widest run of loads around the anchor with every swing in band
    # The table maps each load to the list of its swings over every case.
    # A load with no swings counts as out of band. Returns the lowest and
    # highest load, or an empty list when the anchor itself is out.
    proc window {table setting anchor} {
        set loads [lsort -real [dict keys $table]]
        set position -1
        set index 0
        foreach load $loads {
            if {$load == $anchor} {
                set position $index
            }
            incr index
        }
        if {$position < 0} {
            error "the anchor load $anchor fF was not run"
        }
        set good {}
        foreach load $loads {
            set swings [dict get $table $load]
            set ok [all_in_band $setting $swings "at $load fF"]
            lappend good [expr {$ok && [llength $swings] > 0}]
        }
        if {![lindex $good $position]} {
            return {}
        }
        set low $position
        while {$low > 0 && [lindex $good [expr {$low - 1}]]} {
            incr low -1
        }
        set high $position
        while {$high < [llength $loads] - 1 && [lindex $good [expr {$high + 1}]]} {
            incr high
        }
        return [list [lindex $loads $low] [lindex $loads $high]]
    }

    # Pick the loads of the grid from low to high, spelled as in the grid
    # The runner's results are keyed by the grid's spelling, such as 6.50,
    # so a load rewritten by expr as 6.5 would find no swings.
    proc loads_between {loads low high} {
        set inside {}
        foreach load $loads {
            if {$load >= $low && $load <= $high} {
                lappend inside $load
            }
        }
        return $inside
    }

    # Return the least and greatest of a list of numbers
    proc extremes {values} {
        if {[llength $values] == 0} {
            error "no values to take the extremes of"
        }
        set least [lindex $values 0]
        set greatest $least
        foreach value $values {
            if {![string is double -strict $value]} {
                error "'$value' is not a number"
            }
            set least [expr {min($least, $value)}]
            set greatest [expr {max($greatest, $value)}]
        }
        return [list $least $greatest]
    }

    # Return the mean of a list of numbers
    proc mean {values} {
        if {[llength $values] == 0} {
            error "no values to take the mean of"
        }
        set sum 0.0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "'$value' is not a number"
            }
            set sum [expr {$sum + $value}]
        }
        return [expr {$sum / [llength $values]}]
    }

    # Sum up one point's swings, nominal cases apart from samples
    # The swings map each case key to its list of swings. A sample's key
    # ends in _s and its number. Returns the least and greatest swing of
    # each kind, whether any sample ran, and how many cases hold a swing
    # out of band.
    proc point_summary {swings setting} {
        set nominal {}
        set drawn {}
        set out 0
        dict for {key list} $swings {
            if {[llength $list] == 0} {
                error "case $key has no swings"
            }
            incr out [expr {![all_in_band $setting $list "of case $key"]}]
            if {[regexp {_s[0-9]+$} $key]} {
                lappend drawn {*}$list
            } else {
                lappend nominal {*}$list
            }
        }
        if {[llength $nominal] == 0} {
            error "the point has no nominal case"
        }
        lassign [extremes $nominal] nominal_low nominal_high
        set summary [dict create nominal_low $nominal_low nominal_high $nominal_high \
            samples_run [expr {[llength $drawn] > 0}] out $out cases [dict size $swings]]
        if {[llength $drawn]} {
            lassign [extremes $drawn] sample_low sample_high
            dict set summary sample_low $sample_low
            dict set summary sample_high $sample_high
        }
        return $summary
    }

    # Spread of the supply charge over the data, in percent, over samples
    # Each set holds the energy of each data pair of one sample. Returns
    # the mean and the worst of (largest - least) / largest over the sets.
    proc charge_spread {sets} {
        if {[llength $sets] == 0} {
            error "no samples to take the charge spread of"
        }
        set spreads {}
        foreach set $sets {
            if {[llength $set] < 2} {
                error "a sample needs the energy of two data pairs at least, not '$set'"
            }
            lassign [extremes $set] least greatest
            if {$least <= 0} {
                error "energies '$set' are not all positive"
            }
            lappend spreads [expr {100.0 * ($greatest - $least) / $greatest}]
        }
        lassign [extremes $spreads] - worst
        return [list [mean $spreads] $worst]
    }

    # Meters of each candidate's parts, and the devices of its area parts
    variable meters [dict create]
    variable area_parts [dict create]

    proc set_meters {name list} {
        variable meters
        dict set meters $name $list
    }

    proc set_area_parts {name list} {
        variable area_parts
        dict set area_parts $name $list
    }

    # Energy that no supply meter takes, in fJ
    # Meters on an inner node, such as the lifted node, count charge that a
    # supply meter has already taken, so only those on VDD are taken off.
    proc split_other {parts meter_list} {
        set other [dict get $parts total]
        foreach meter $meter_list {
            lassign $meter part node - sense
            if {[string equal -nocase $node VDD] && $sense eq "net"} {
                set other [expr {$other - [dict get $parts $part]}]
            }
        }
        return $other
    }

    # Group the added area of each edited device by part
    # The groups are a list of part and device names. A device of no group
    # stands as a part of its own.
    proc area_parts {shares groups} {
        set sums [dict create]
        set owner [dict create]
        foreach {part devices} $groups {
            dict set sums $part 0.0
            foreach device $devices {
                if {[dict exists $owner $device]} {
                    error "device $device is in two area parts"
                }
                dict set owner $device $part
            }
        }
        dict for {device area} $shares {
            set part [expr {[dict exists $owner $device] ? [dict get $owner $device] : $device}]
            if {![dict exists $sums $part]} {
                dict set sums $part 0.0
            }
            dict set sums $part [expr {[dict get $sums $part] + $area}]
        }
        return $sums
    }

    # Judge the evaluations of a run that changes SEL while clocked
    # The deck changes SEL before the fifth clock period and back before
    # the ninth, and the figure script skips the first evaluation, so the
    # swings stand for periods 1 to 11 and periods 4 to 7 take the other
    # setting. Returns the swings, the settings, the first swing after
    # each change and how many are out of band.
    proc judge_sel_switch {swings setting} {
        if {[llength $swings] != 11} {
            error "expected 11 evaluations of the SEL change, not [llength $swings]"
        }
        set other [expr {$setting eq "0v4" ? "0v8" : "0v4"}]
        set settings {}
        set out 0
        set period 1
        foreach swing $swings {
            if {![string is double -strict $swing]} {
                error "swing '$swing' is not a number"
            }
            set now [expr {$period >= 4 && $period <= 7 ? $other : $setting}]
            lappend settings $now
            if {![in_band $now $swing]} {
                incr out
            }
            incr period
        }
        return [dict create swings $swings settings $settings out $out \
            first_changed [lindex $swings 3] first_back [lindex $swings 7]]
    }

    # Loads of a gate-driven input of each kind at ss, and Metal2 wire
    # These are the loads of the drawing with pin access (rows
    # xor2_input_load_a and xor2_input_load_b). The first three rounds ran
    # on the first drawing, with 2.38 fF and 4.61 fF.
    variable input_loads [dict create A 2.13 B 4.67]
    variable wire_per_um 0.093

    # State a load in fF as inputs by kind plus Metal2 wire
    # Gives, for each count of B inputs that fits, the most A inputs that fit
    # beside them and the Metal2 wire in um that the rest allows.
    proc as_inputs {load} {
        variable input_loads
        variable wire_per_um
        if {![string is double -strict $load] || $load < 0} {
            error "load '$load' is not a number of fF"
        }
        set a_load [dict get $input_loads A]
        set b_load [dict get $input_loads B]
        set ways {}
        for {set b 0} {$b * $b_load <= $load + 1e-9} {incr b} {
            set left [expr {$load - $b * $b_load}]
            set a [expr {int(floor(($left + 1e-9) / $a_load))}]
            set left [expr {max(0.0, $left - $a * $a_load)}]
            lappend ways [list $a $b [expr {int(floor($left / $wire_per_um + 1e-6))}]]
        }
        return $ways
    }
}
