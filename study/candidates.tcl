# Load-window study candidates

# Each candidate is the extracted dycml_xor2_1 with named edits. size sets
# w or l of an extracted device, add puts in a device line, connect moves
# one terminal (d, g, s or b) of a device to another node, and move shifts
# the channel terminal that sits on one node to another. A device is named
# by its role, @ and a name from the list below, because Magic numbers the
# extracted devices afresh with every drawing.

# Name the devices by gate and channel nodes
study::role q1 clk_i {tail d}
study::role c1a VDD {d d}
study::role a A {tail n1}
study::role a_n A_N {tail n2}
study::role b_x B {n1 X}
study::role b_x_n B {n2 X_N}
study::role b_n_x B_N {n2 X}
study::role b_n_x_n B_N {n1 X_N}

# Name the device lines used below
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
set network {@a @a_n @b_x @b_x_n @b_n_x @b_n_x_n}
set upper {@b_x @b_x_n @b_n_x @b_n_x_n}

# Baseline
study::candidate baseline baseline "as drawn" {}

# Clamp: an NMOS follower with its gate on VDD holds each of X and X_N at
# VDD less a threshold. Each follower has its own PMOS, which SEL turns off
# at the 0.8 V setting, because a shared drain would let the high output
# feed the low one through the two followers.
foreach {name follower_width c1a_length} {
    clamp_1 0.3u 0.26u
    clamp_2 0.3u 0.39u
    clamp_3 0.5u 0.26u
    clamp_4 0.5u 0.39u
    clamp_5 0.4u 0.26u
} {
    study::candidate clamp $name "followers w=$follower_width, C1a l=$c1a_length" [list \
        [list add "XCPX clamp_x SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCPY clamp_y SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCX clamp_x VDD X VSS $nmos w=$follower_width l=0.13u"] \
        [list add "XCY clamp_y VDD X_N VSS $nmos w=$follower_width l=0.13u"] \
        [list size @c1a l $c1a_length]]
}

# Clamp with stronger steering: the followers above with wider network
# devices, so that the ss transfer at 100 MHz ends sooner
foreach {name follower_width network_width c1a_length} {
    clamp_6 0.4u 1.2u 0.26u
    clamp_7 0.5u 1.2u 0.3u
    clamp_8 0.4u 0.8u 0.3u
} {
    set edits [list \
        [list add "XCPX clamp_x SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCPY clamp_y SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCX clamp_x VDD X VSS $nmos w=$follower_width l=0.13u"] \
        [list add "XCY clamp_y VDD X_N VSS $nmos w=$follower_width l=0.13u"] \
        [list size @c1a l $c1a_length]]
    foreach device $network {
        lappend edits [list size $device w $network_width]
    }
    study::candidate clamp $name "followers w=$follower_width, network w=$network_width, C1a l=$c1a_length" $edits
}

# Sensed stop: two PMOS with their gates on X and X_N pull the sense node up
# against a long NMOS, so the trip level is set by their ratio and only the
# small PMOS gates load the outputs. An inverter then turns off a device in
# series with Q1, which an NMOS on SEL bypasses at the 0.8 V setting.
foreach {name sense_width pull_length c1a_length inverter_p inverter_n} {
    sense_1 0.3u 2u 0.39u {w=0.3u l=0.13u} {w=0.15u l=0.13u}
    sense_2 0.6u 8u 0.39u {w=0.3u l=0.13u} {w=0.15u l=0.13u}
    sense_3 1u 8u 0.39u {w=0.3u l=0.13u} {w=0.15u l=0.13u}
    sense_4 0.6u 8u 0.39u {w=0.15u l=1u} {w=0.5u l=0.13u}
    sense_5 0.3u 8u 0.39u {w=0.15u l=1u} {w=0.5u l=0.13u}
} {
    study::candidate sense $name "sense PMOS w=$sense_width, pull-down l=$pull_length, inverter P $inverter_p N $inverter_n, C1a l=$c1a_length" [list \
        [list move @q1 tail stop] \
        [list add "XSS tail sense_n stop VSS $nmos w=2u l=0.13u"] \
        [list add "XSB tail SEL stop VSS $nmos w=0.5u l=0.13u"] \
        [list add "XNP1 sense X VDD VDD $pmos w=$sense_width l=0.13u"] \
        [list add "XNP2 sense X_N VDD VDD $pmos w=$sense_width l=0.13u"] \
        [list add "XNN sense VDD VSS VSS $nmos w=0.15u l=$pull_length"] \
        [list add "XIP sense_n sense VDD VDD $pmos $inverter_p"] \
        [list add "XIN sense_n sense VSS VSS $nmos $inverter_n"] \
        [list size @c1a l $c1a_length]]
}

# Stronger steering: shorter or wider network devices, Q1 and C1a with them
set edits {}
foreach device $network {
    lappend edits [list size $device l 0.13u]
}
study::candidate steer steer_1 "network l=0.13u" $edits
study::candidate steer steer_2 "network l=0.13u, Q1 w=1.5u" [list {*}$edits {size @q1 w 1.5u}]
set edits {}
foreach device $network {
    lappend edits [list size $device w 0.8u]
}
study::candidate steer steer_3 "network w=0.8u" $edits
study::candidate steer steer_4 "network w=0.8u, C1a l=0.2u" [list {*}$edits {size @c1a l 0.2u}]
study::candidate steer steer_7 "network w=0.8u, C1a l=0.17u" [list {*}$edits {size @c1a l 0.17u}]
set edits {}
foreach device $network {
    lappend edits [list size $device w 1.2u]
}
study::candidate steer steer_8 "network w=1.2u, C1a l=0.2u" [list {*}$edits {size @c1a l 0.2u}]
study::candidate steer steer_5 "Q1 w=2u, C1a l=0.2u" {{size @q1 w 2u} {size @c1a l 0.2u}}
study::candidate steer steer_6 "Q1 w=2u, C1a l=0.39u" {{size @q1 w 2u} {size @c1a l 0.39u}}

# Larger fixed output capacitance: an NMOS gate on each of X and X_N, C1a scaled
foreach {name width length c1a_length} {
    fixed_1 0.5u 0.5u 0.26u
    fixed_2 0.5u 0.5u 0.52u
    fixed_3 1u 0.5u 0.78u
} {
    study::candidate fixed $name "output capacitors $width x $length, C1a l=$c1a_length" [list \
        [list add "XFX VSS X VSS VSS $nmos w=$width l=$length"] \
        [list add "XFY VSS X_N VSS VSS $nmos w=$width l=$length"] \
        [list size @c1a l $c1a_length]]
}

# Lighter upper-level inputs: shorter and narrower B devices
set edits {}
foreach device $upper {
    lappend edits [list size $device w 0.3u l 0.13u]
}
study::candidate light light_1 "B devices 0.3u x 0.13u" $edits
set edits {}
foreach device $upper {
    lappend edits [list size $device l 0.13u]
}
study::candidate light light_2 "B devices 0.5u x 0.13u" $edits
set edits {}
foreach device $upper {
    lappend edits [list size $device w 0.3u]
}
study::candidate light light_3 "B devices 0.3u x 0.26u" $edits

# Second round: the followers of clamp_3 made longer and wider, so that
# one sigma of their threshold is a few mV and their level sits higher
foreach {name follower_width follower_length c1a_length} {
    long_1 1u 1u 0.26u
    long_2 2u 0.5u 0.26u
    long_3 2u 1u 0.26u
    long_4 1u 0.5u 0.26u
    long_5 0.6u 2u 0.26u
} {
    study::candidate long $name "followers w=$follower_width l=$follower_length, C1a l=$c1a_length" [list \
        [list add "XCPX clamp_x SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCPY clamp_y SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCX clamp_x VDD X VSS $nmos w=$follower_width l=$follower_length"] \
        [list add "XCY clamp_y VDD X_N VSS $nmos w=$follower_width l=$follower_length"] \
        [list size @c1a l $c1a_length]]
}

# Second round: two followers in series on each output, both gates on VDD
foreach {name follower_width follower_length c1a_length} {
    stack_1 1u 0.5u 0.26u
    stack_2 2u 0.5u 0.26u
} {
    study::candidate stack $name "two followers in series, each w=$follower_width l=$follower_length, C1a l=$c1a_length" [list \
        [list add "XCPX clamp_x SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCPY clamp_y SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCX2 clamp_x VDD stack_x VSS $nmos w=$follower_width l=$follower_length"] \
        [list add "XCY2 clamp_y VDD stack_y VSS $nmos w=$follower_width l=$follower_length"] \
        [list add "XCX stack_x VDD X VSS $nmos w=$follower_width l=$follower_length"] \
        [list add "XCY stack_y VDD X_N VSS $nmos w=$follower_width l=$follower_length"] \
        [list size @c1a l $c1a_length]]
}

# Second round: the followers' gates on a level a little below VDD, set by
# the ratio of a long PMOS, on while SEL is low, and a longer NMOS with its
# gate on VDD. The level follows the supply, and the NMOS pulls it to VSS at
# the 0.8 V setting. The divider draws a static current. ratio_4 to ratio_14
# of the third round lower ratio_1's level at tt by a stronger PMOS, a longer
# NMOS, or a wider or longer follower.
foreach {name follower_width follower_length pull_up pull_down} {
    ratio_1 1u 1u {w=0.15u l=4u} {w=0.15u l=10u}
    ratio_2 1u 1u {w=0.15u l=8u} {w=0.15u l=10u}
    ratio_3 1u 1u {w=0.3u l=2u} {w=0.15u l=10u}
    ratio_4 1u 1u {w=0.15u l=3.5u} {w=0.15u l=10u}
    ratio_5 1u 1u {w=0.15u l=3u} {w=0.15u l=10u}
    ratio_6 1.5u 1u {w=0.15u l=4u} {w=0.15u l=10u}
    ratio_7 2u 1u {w=0.15u l=4u} {w=0.15u l=10u}
    ratio_8 1u 1u {w=0.15u l=4u} {w=0.15u l=12u}
    ratio_9 1u 1u {w=0.15u l=4u} {w=0.15u l=14u}
    ratio_10 1u 1u {w=0.15u l=2u} {w=0.15u l=10u}
    ratio_11 1u 1u {w=0.15u l=1u} {w=0.15u l=10u}
    ratio_12 1u 1u {w=0.3u l=4u} {w=0.15u l=10u}
    ratio_13 1.2u 1u {w=0.15u l=4u} {w=0.15u l=10u}
    ratio_14 1u 1.1u {w=0.15u l=4u} {w=0.15u l=10u}
} {
    study::candidate ratio $name "followers w=$follower_width l=$follower_length, gate level from PMOS $pull_up and NMOS $pull_down" [list \
        [list add "XRP bias SEL VDD VDD $pmos $pull_up"] \
        [list add "XRN bias VDD VSS VSS $nmos $pull_down"] \
        [list add "XCPX clamp_x SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCPY clamp_y SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCX clamp_x bias X VSS $nmos w=$follower_width l=$follower_length"] \
        [list add "XCY clamp_y bias X_N VSS $nmos w=$follower_width l=$follower_length"] \
        [list size @c1a l 0.26u]]
}

# Second round: thick-oxide followers, whose higher threshold lets a long
# device keep the clamp level in the band
foreach {name follower_width follower_length} {
    thick_1 0.6u 0.45u
    thick_2 1u 1u
    thick_3 2u 0.6u
} {
    study::candidate thick $name "thick-oxide followers w=$follower_width l=$follower_length, C1a l=0.26u" [list \
        [list add "XCPX clamp_x SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCPY clamp_y SEL VDD VDD $pmos w=0.6u l=0.13u"] \
        [list add "XCX clamp_x VDD X VSS sg13_hv_nmos w=$follower_width l=$follower_length"] \
        [list add "XCY clamp_y VDD X_N VSS sg13_hv_nmos w=$follower_width l=$follower_length"] \
        [list size @c1a l 0.26u]]
}

# Fourth round: a larger C1a alone, so that D stays low and the charge no
# longer ends the fall
study::candidate surplus surplus_1 "C1a w=1.5u l=1u" {{size @c1a w 1.5u l 1u}}

# Fourth round: a cut-off sensed at a level. Two PMOS with their gates on X
# and X_N charge the sense node, which is reset while CLK is low, and an
# NMOS on it discharges the gate of a switch in series with Q1. A long NMOS
# with its gate on VDD limits the tail current, so that the fall is slow
# enough for the sense to act. C1a is large, so that D stays low.
proc cut_path {discharge limiter} {
    global nmos pmos
    return [list \
        [list add "XSR sense clk_n VSS VSS $nmos w=0.15u l=0.13u"] \
        [list add "XGP cut clk_i VDD VDD $pmos w=0.3u l=0.13u"] \
        [list add "XGN cut sense VSS VSS $nmos $discharge"] \
        [list add "XCS tail_cut cut tail_limit VSS $nmos w=0.3u l=0.13u"] \
        [list add "XCL tail_limit VDD d VSS $nmos $limiter"]]
}
foreach {name limiter discharge} {
    cut_1 {w=0.15u l=3u} {w=0.5u l=0.13u}
    cut_2 {w=0.15u l=6u} {w=0.5u l=0.13u}
    cut_3 {w=0.15u l=3u} {w=1u l=0.13u}
} {
    study::candidate cut $name "tail limiter $limiter, discharge NMOS $discharge, C1a w=1.5u l=1u" [list \
        [list add "XSP1 sense X sense_p VDD $pmos w=1u l=0.13u"] \
        [list add "XSP2 sense X_N sense_p VDD $pmos w=1u l=0.13u"] \
        [list add "XSW sense_p SEL VDD VDD $pmos w=0.5u l=0.13u"] \
        {*}[cut_path $discharge $limiter] \
        [list move @q1 d tail_cut] \
        [list size @c1a w 1.5u l 1u]]
}

# Fourth round: the cut-off above with the sense PMOS sources on a node that
# is precharged to VDD and lifted by a PMOS capacitor from clk_i as the gate
# evaluates, so that the sense conducts after a smaller fall. An NMOS
# capacitor holds the lifted node. The tail limiter is shorter than in cut_1.
proc lifted_sense {lift_width lift_length hold_width} {
    global nmos pmos
    return [list \
        [list add "XSP1 sense X lift VDD $pmos w=1u l=0.13u"] \
        [list add "XSP2 sense X_N lift VDD $pmos w=1u l=0.13u"] \
        [list add "XLP lift clk_i sense_p VDD $pmos w=0.3u l=0.13u"] \
        [list add "XSW sense_p SEL VDD VDD $pmos w=0.5u l=0.13u"] \
        [list add "XLC lift clk_i lift VDD $pmos w=$lift_width l=$lift_length"] \
        [list add "XLH VSS lift VSS VSS $nmos w=$hold_width l=0.6u"]]
}
foreach {name lift_length} {
    lift_1 0.3u
    lift_2 0.4u
    lift_3 0.5u
} {
    study::candidate lift $name "lift capacitor w=1u l=$lift_length, tail limiter w=0.15u l=2u, discharge NMOS w=1u, C1a w=1.5u l=1u" [list \
        {*}[lifted_sense 1u $lift_length 1u] \
        {*}[cut_path {w=1u l=0.13u} {w=0.15u l=2u}] \
        [list move @q1 d tail_cut] \
        [list size @c1a w 1.5u l 1u]]
}

# Fourth round: the lifted cut-off with a PMOS diode from the lifted node to
# each of X and X_N, which holds the falling output at a level while the
# tail still draws current, so that the cut's delay no longer sets the
# swing. A PMOS whose gate is the sense node opens the diodes' source when
# the sense trips, so that the diodes do not lift the output after the cut.
# Q1 is narrower, and its source carries the switch.
proc hold_edits {diode_width lift_width hold_width {diode_length 0.13u}} {
    global nmos pmos
    return [list \
        {*}[lifted_sense $lift_width 0.5u $hold_width] \
        {*}[cut_path {w=1u l=0.13u} {w=0.15u l=2u}] \
        [list add "XDX X X diode VDD $pmos w=$diode_width l=$diode_length"] \
        [list add "XDY X_N X_N diode VDD $pmos w=$diode_width l=$diode_length"] \
        [list add "XDS diode sense lift VDD $pmos w=1u l=0.13u"] \
        [list size @q1 w 0.5u l 0.13u] \
        [list move @q1 d tail_cut] \
        [list size @c1a w 1.5u l 1u]]
}

# hold_3 and hold_4 hold the lifted node with a wider NMOS capacitor, so
# that it lifts less and sags less.
foreach {name diode_width hold_width} {
    hold_1 0.5u 1u
    hold_2 1u 1u
    hold_3 0.8u 4u
    hold_4 0.7u 6u
} {
    study::candidate hold $name "PMOS diodes w=$diode_width, lift capacitor w=1u l=0.5u, lift hold w=$hold_width l=0.6u, Q1 w=0.5u l=0.13u, tail limiter w=0.15u l=2u, C1a w=1.5u l=1u" \
        [hold_edits $diode_width 1u $hold_width]
}

# hold_5 to hold_7 lift more from a wider capacitor and hold the lifted
# node more firmly still. At the 0.8 V setting an NMOS on SEL holds the
# sense node low and another bypasses the tail limiter, and C1b is left off,
# so that C1a alone shares the charge with the output.
study::role sel_switch SEL {d e}

# Hold the sense low and bypass the limiter at SEL high, with C1b off
proc held_at_sel {} {
    global nmos
    return [list \
        [list add "XSH sense SEL VSS VSS $nmos w=0.15u l=0.13u"] \
        [list add "XBY tail_limit SEL d VSS $nmos w=0.5u l=0.13u"] \
        [list connect @sel_switch g VSS]]
}
foreach {name diode_width lift_width} {
    hold_5 0.7u 1.5u
    hold_6 0.8u 1.5u
    hold_7 0.7u 1.7u
} {
    study::candidate hold $name "PMOS diodes w=$diode_width, lift capacitor w=$lift_width l=0.5u, lift hold w=8u l=0.6u, sense held and limiter bypassed on SEL, C1b off, Q1 w=0.5u l=0.13u, tail limiter w=0.15u l=2u, C1a w=1.5u l=1u" [list \
        {*}[hold_edits $diode_width $lift_width 8u] \
        {*}[held_at_sel]]
}

# Sixth round: the lift clock, lclk = NOR(clk_n, SEL), which follows clk_i
# while SEL is low and stays low at the 0.8 V setting
proc lift_clock {} {
    global nmos pmos
    return [list \
        [list add "XKP1 lift_clock_stack SEL VDD VDD $pmos w=1.2u l=0.13u"] \
        [list add "XKP2 lift_clock clk_n lift_clock_stack VDD $pmos w=1.2u l=0.13u"] \
        [list add "XKN1 lift_clock clk_n VSS VSS $nmos w=0.3u l=0.13u"] \
        [list add "XKN2 lift_clock SEL VSS VSS $nmos w=0.3u l=0.13u"]]
}

# Sixth round: the lifted node, refilled from VDD while the lift clock is
# low, and the stop supply, which follows it through a PMOS on SEL and is
# held at VSS at the 0.8 V setting
proc stop_supply {lift hold} {
    global nmos pmos
    return [list \
        {*}[lift_clock] \
        [list add "XLP lift lift_clock VDD VDD $pmos w=0.3u l=0.13u"] \
        [list add "XLC lift lift_clock lift VDD $pmos $lift"] \
        [list add "XLH VSS lift VSS VSS $nmos $hold"] \
        [list add "XSW stop_supply SEL lift VDD $pmos w=0.5u l=0.13u"] \
        [list add "XSO stop_supply SEL VSS VSS $nmos w=0.15u l=0.13u"]]
}

# Sixth round: the sensed cut with the sense PMOS on the stop supply, the
# sense held low and the limiter bypassed at the 0.8 V setting, and C1b
# switched off or removed
proc stop_cut {sense limiter {c1b off}} {
    global nmos pmos
    set edits [list \
        [list add "XSP1 sense X stop_supply VDD $pmos $sense"] \
        [list add "XSP2 sense X_N stop_supply VDD $pmos $sense"] \
        {*}[cut_path {w=1u l=0.13u} $limiter] \
        [list add "XSH sense SEL VSS VSS $nmos w=0.15u l=0.13u"] \
        [list add "XBY tail_limit SEL d VSS $nmos w=0.5u l=0.13u"] \
        [list size @q1 w 0.5u l 0.13u] \
        [list move @q1 d tail_cut] \
        [list size @c1a w 1.5u l 1u]]
    if {$c1b eq "off"} {
        lappend edits [list connect @sel_switch g VSS]
    } else {
        lappend edits [list remove @sel_switch] [list remove @c1b_reset] [list remove @c1b]
    }
    return $edits
}

# Sixth round: the diodes on the stop supply, whose source an NMOS on the
# sense node pulls to VSS, or to another node, once the sense trips
proc stop_diodes {diode {switch w=1u} {pull_down l=0.13u} {target VSS}} {
    global nmos pmos
    return [list \
        [list add "XDX X X diode VDD $pmos $diode"] \
        [list add "XDY X_N X_N diode VDD $pmos $diode"] \
        [list add "XDS diode sense stop_supply VDD $pmos $switch l=0.13u"] \
        [list add "XDN diode sense $target VSS $nmos w=0.15u $pull_down"]]
}

# Sixth round: held cut-offs with the SEL fixes, about four times the
# sense and diode area of hold_7, and the diode source pulled down as the
# keeper. A floating diode source discharged into the low output through
# the open diodes, which was most of hold_7's rise at 10 MHz.
foreach {name sense diode lift hold} {
    keep_1 {w=2u l=0.26u} {w=1.4u l=0.26u} {w=1.7u l=0.5u} {w=8u l=0.6u}
    keep_2 {w=4u l=0.13u} {w=2.8u l=0.13u} {w=1.7u l=0.5u} {w=8u l=0.6u}
    keep_3 {w=4u l=0.13u} {w=1.4u l=0.26u} {w=1.7u l=0.5u} {w=8u l=0.6u}
} {
    study::candidate keep $name "sense PMOS $sense, diodes $diode, lift capacitor $lift, lift hold $hold, diodes pulled down after the trip" [list \
        {*}[stop_supply $lift $hold] \
        {*}[stop_cut $sense {w=0.15u l=2u}] \
        {*}[stop_diodes $diode]]
}

# Sixth round: stops without diodes, trim_1 and trim_2 with a smaller
# lifted node
foreach {name sense lift hold} {
    trim_1 {w=2u l=0.26u} {w=1u l=0.5u} {w=2u l=0.6u}
    trim_2 {w=4u l=0.13u} {w=1u l=0.5u} {w=2u l=0.6u}
    trim_3 {w=4u l=0.13u} {w=1.7u l=0.5u} {w=8u l=0.6u}
} {
    study::candidate trim $name "sense PMOS $sense, no diodes, lift capacitor $lift, lift hold $hold" [list \
        {*}[stop_supply $lift $hold] \
        {*}[stop_cut $sense {w=0.15u l=2u}]]
}

# Sixth round: a shorter tail limiter, so that ss at 100 MHz has fallen
# when the clock falls, and a wider lift capacitor, so that the sense trips
# higher. The diode switch is narrower and the pull-down slower, so that
# the sense node charges sooner and the pull-down couples less into X.
foreach {name lift limiter} {
    keep_4 {w=3u l=0.5u} {w=0.15u l=1u}
    keep_5 {w=2.5u l=0.5u} {w=0.15u l=1u}
    keep_6 {w=4u l=0.5u} {w=0.15u l=0.6u}
    keep_7 {w=4u l=0.5u} {w=0.15u l=1u}
    keep_8 {w=3u l=0.5u} {w=0.15u l=0.6u}
} {
    study::candidate keep $name "sense PMOS w=4u l=0.13u, diodes w=2.8u l=0.13u, lift capacitor $lift, lift hold w=8u l=0.6u, tail limiter $limiter, diode switch w=0.5u, slow pull-down" [list \
        {*}[stop_supply $lift {w=8u l=0.6u}] \
        {*}[stop_cut {w=4u l=0.13u} $limiter] \
        {*}[stop_diodes {w=2.8u l=0.13u} w=0.5u l=1u]]
}

# Sixth round: stops without diodes on the wider lift and shorter limiters
foreach {name lift limiter} {
    trim_4 {w=3u l=0.5u} {w=0.15u l=1u}
    trim_5 {w=3u l=0.5u} {w=0.15u l=1.5u}
} {
    study::candidate trim $name "sense PMOS w=4u l=0.13u, no diodes, lift capacitor $lift, lift hold w=8u l=0.6u, tail limiter $limiter" [list \
        {*}[stop_supply $lift {w=8u l=0.6u}] \
        {*}[stop_cut {w=4u l=0.13u} $limiter]]
}

# Sixth round: name the devices whose supply the energy split meters
study::role clock_first CLK {VDD clk_n}
study::role clock_second clk_n {VDD clk_i}
study::role precharge_x clk_i {VDD X}
study::role precharge_x_n clk_i {VDD X_N}
study::role latch_x X_N {VDD X}
study::role latch_x_n X {VDD X_N}
study::role c1b VDD {e e}
study::role c1b_reset clk_n {VSS e}

# Meter the clock and the output restore of every gate
set gate_meters {
    {clock VDD {@clock_first @clock_second} net}
    {restore VDD {@precharge_x @precharge_x_n @latch_x @latch_x_n} net}
}
study::set_meters baseline $gate_meters

# Meter hold_7's lift, refill, sense, diodes and switch
# The lift capacitor takes its charge from the clock's supply on each
# rising edge of clk_i, and the sense and the diodes draw theirs from the
# lifted node, which the refill restores from VDD.
study::set_meters hold_7 [list {*}$gate_meters \
    {refill VDD {XSW} net} \
    {switch VDD {XGP} net} \
    {lift clk_i {XLC} positive} \
    {sense lift {XSP1 XSP2} net} \
    {diodes lift {XDS} net}]
study::set_area_parts hold_7 {
    lift {XLC XLH XLP XSW}
    sense {XSP1 XSP2 XSR XSH}
    diodes {XDX XDY XDS}
    switch {XGP XGN XCS}
    limiter {XCL XBY}
    c1a {@c1a}
    q1 {@q1}
}

# Sixth round: hold_7 with the diodes left on after the cut and an off NMOS
# across the cut switch, so that the tail still sinks a little more than the
# network's leak and the diodes hold the low output at their level
foreach {name sink_width} {
    sink_1 0.3u
    sink_2 1u
} {
    study::candidate sink $name "hold_7 with the diodes kept on after the cut and an off NMOS w=$sink_width l=0.13u across the cut switch" [list \
        {*}[hold_edits 0.7u 1.7u 8u] \
        {*}[held_at_sel] \
        [list connect XDS g VSS] \
        [list add "XKP tail_cut VSS tail_limit VSS $nmos w=$sink_width l=0.13u"]]
}

# Sixth round: hold_7's sense and diodes on the stop supply, C1b removed
proc supplied_hold {lift pull_down {target VSS}} {
    return [list \
        {*}[stop_supply $lift {w=8u l=0.6u}] \
        {*}[stop_cut {w=1u l=0.13u} {w=0.15u l=2u} removed] \
        {*}[stop_diodes {w=0.7u l=0.13u} w=1u $pull_down $target]]
}

# Sixth round: the diode source pulled down fast after the trip, with a
# wider lift capacitor, which trips the sense after a smaller fall
foreach {name lift} {
    hold_8 {w=1.7u l=0.5u}
    hold_9 {w=2.2u l=0.5u}
    hold_10 {w=2.8u l=0.5u}
} {
    study::candidate hold $name "sense PMOS w=1u l=0.13u, diodes w=0.7u l=0.13u, lift capacitor $lift, lift hold w=8u l=0.6u, tail limiter w=0.15u l=2u, diodes pulled down after the trip, C1b removed" \
        [supplied_hold $lift l=1u]
}

# Sixth round: hold_7 with its diode source pulled down after the trip
# alone, to separate the keeper's effect from the SEL fixes. A longer
# pull-down leaves the diode source's charge time to lift the low output
# back after the cut, and ends the slow rise that follows.
foreach {name pull_down} {
    hold_11 {w=0.15u l=1u}
    hold_12 {w=0.15u l=3u}
    hold_13 {w=0.15u l=6u}
    hold_14 {w=0.15u l=12u}
} {
    study::candidate hold $name "hold_7 with the diode source pulled down after the trip by an NMOS $pull_down" [list \
        {*}[hold_edits 0.7u 1.7u 8u] \
        {*}[held_at_sel] \
        [list add "XDN diode sense VSS VSS $nmos $pull_down"]]
}

# Sixth round: the slow pull-down of hold_13 with a wider lift capacitor,
# which trips the sense after a smaller fall and lowers the swing
foreach {name lift pull_down} {
    hold_15 2.2u {w=0.15u l=6u}
    hold_16 2.6u {w=0.15u l=6u}
    hold_17 3u {w=0.15u l=6u}
    hold_18 2.6u {w=0.15u l=4u}
    hold_19 2.6u {w=0.15u l=9u}
} {
    study::candidate hold $name "hold_7 with a lift capacitor w=$lift l=0.5u and the diode source pulled down after the trip by an NMOS $pull_down" [list \
        {*}[hold_edits 0.7u $lift 8u] \
        {*}[held_at_sel] \
        [list add "XDN diode sense VSS VSS $nmos $pull_down"]]
}

# Sixth round: hold_16 with longer diodes, which leak less into the
# pulled-down diode source during a long evaluation, and with four times
# hold_7's diode area, as the review of hold_7 asked
foreach {name diode_width diode_length lift} {
    hold_20 0.7u 0.26u 2.6u
    hold_21 1.4u 0.26u 2.6u
    hold_22 1.4u 0.26u 2.2u
} {
    study::candidate hold $name "hold_16 with diodes w=$diode_width l=$diode_length and a lift capacitor w=$lift l=0.5u" [list \
        {*}[hold_edits $diode_width $lift 8u $diode_length] \
        {*}[held_at_sel] \
        [list add "XDN diode sense VSS VSS $nmos w=0.15u l=6u"]]
}

# Sixth round: hold_16's slow pull-down on the lift clock and the stop
# supply, with C1b removed, so that SEL high stops the lift, the sense and
# the diodes and leaves every node of the stop defined
foreach {name lift} {
    hold_23 {w=2.6u l=0.5u}
    hold_24 {w=3u l=0.5u}
    hold_25 {w=3.4u l=0.5u}
    hold_26 {w=2.8u l=0.5u}
} {
    study::candidate hold $name "sense PMOS w=1u l=0.13u, diodes w=0.7u l=0.13u, lift capacitor $lift, lift hold w=8u l=0.6u, tail limiter w=0.15u l=2u, diode source pulled down after the trip by an NMOS w=0.15u l=6u, lift clock and stop supply, C1b removed" \
        [supplied_hold $lift l=6u]
}

# Sixth round: the diode source pulled down into the tail after the trip,
# so that its charge lifts the low output back within the 100 MHz
# evaluation, and the diodes end with no voltage across them. A pull-down
# to VSS couples the source's whole fall into the low output and leaves the
# diodes leaking from it, which moves the swing between 100 MHz and 10 MHz.
foreach {name lift pull_down} {
    hold_27 {w=2.8u l=0.5u} l=1u
    hold_28 {w=2.8u l=0.5u} l=0.13u
    hold_29 {w=2.2u l=0.5u} l=1u
    hold_30 {w=3.4u l=0.5u} l=1u
} {
    study::candidate hold $name "sense PMOS w=1u l=0.13u, diodes w=0.7u l=0.13u, lift capacitor $lift, lift hold w=8u l=0.6u, tail limiter w=0.15u l=2u, diode source pulled into the tail after the trip by an NMOS w=0.15u $pull_down, lift clock and stop supply, C1b removed" \
        [supplied_hold $lift $pull_down tail]
}

# Sixth round: hold_26 with the slow pull-down's source on a floor one
# NMOS threshold above VSS, so that the diode source falls less far and
# couples less into the low output after the 100 MHz read
study::candidate hold hold_31 "hold_26 with the diode source pulled down to the level of an NMOS diode w=0.15u l=0.13u" [list \
    {*}[stop_supply {w=2.8u l=0.5u} {w=8u l=0.6u}] \
    {*}[stop_cut {w=1u l=0.13u} {w=0.15u l=2u} removed] \
    {*}[stop_diodes {w=0.7u l=0.13u} w=1u l=6u floor] \
    [list add "XFL floor floor VSS VSS $nmos w=0.15u l=0.13u"]]

# Sixth round: hold_26 with a long NMOS, gate on VDD, between the diode
# source and the slow pull-down. At tt it caps the pull-down's current and
# so slows the fall, at ss the low sense still sets it.
study::candidate hold hold_32 "hold_26 with an NMOS w=0.15u l=6u, gate on VDD, in series above the slow pull-down" [list \
    {*}[stop_supply {w=2.8u l=0.5u} {w=8u l=0.6u}] \
    {*}[stop_cut {w=1u l=0.13u} {w=0.15u l=2u} removed] \
    {*}[stop_diodes {w=0.7u l=0.13u} w=1u l=6u] \
    [list connect XDN d diode_pull] \
    [list add "XDL diode VDD diode_pull VSS $nmos w=0.15u l=6u"]]

# Sixth round: the diode source pulled down by a delayed copy of the
# sense node, so that its charge lifts the low output back for a while and
# the fall then ends early at both corners. Two inverters, the second with
# a long PMOS, make the copy, and the pull-down no longer loads the sense.
proc late_sense {rise} {
    global nmos pmos
    return [list \
        [list add "XIP1 sense_n sense VDD VDD $pmos w=0.15u l=0.13u"] \
        [list add "XIN1 sense_n sense VSS VSS $nmos w=0.15u l=0.13u"] \
        [list add "XIP2 sense_late sense_n VDD VDD $pmos $rise"] \
        [list add "XIN2 sense_late sense_n VSS VSS $nmos w=0.15u l=0.13u"] \
        [list connect XDN g sense_late]]
}
foreach {name rise} {
    hold_33 {w=0.15u l=2u}
    hold_34 {w=0.15u l=5u}
} {
    study::candidate hold $name "hold_26 with the diode source pulled down by an NMOS w=0.15u l=1u on a delayed copy of the sense node, second inverter PMOS $rise" [list \
        {*}[stop_supply {w=2.8u l=0.5u} {w=8u l=0.6u}] \
        {*}[stop_cut {w=1u l=0.13u} {w=0.15u l=2u} removed] \
        {*}[stop_diodes {w=0.7u l=0.13u} w=1u l=1u] \
        {*}[late_sense $rise]]
}

# Sixth round: hold_26 with a PMOS from the stop supply to the sense node,
# gate on the cut node, which pulls the sense fully up once the cut falls.
# A sense node left between the rails holds the diodes' switch and their
# pull-down partly on together, which drains the lifted node for as long as
# the evaluation lasts.
foreach {name lift keeper} {
    hold_35 {w=2.8u l=0.5u} w=0.3u
    hold_36 {w=2.8u l=0.5u} w=1u
    hold_37 {w=2.4u l=0.5u} w=0.3u
} {
    study::candidate hold $name "hold_26 with a lift capacitor $lift and the sense pulled up after the cut by a PMOS $keeper l=0.13u" [list \
        {*}[supplied_hold $lift l=6u] \
        [list add "XSK sense cut stop_supply VDD $pmos $keeper l=0.13u"]]
}

# Meter the held cut-offs of hold_7's drawing
foreach name {hold_11 hold_12 hold_13 hold_14 hold_15 hold_16 hold_17 hold_18 hold_19 hold_20 hold_21 hold_22} {
    study::set_meters $name [dict get $study::meters hold_7]
    study::set_area_parts $name {
        lift {XLC XLH XLP XSW}
        sense {XSP1 XSP2 XSR XSH}
        diodes {XDX XDY XDS XDN}
        switch {XGP XGN XCS}
        limiter {XCL XBY}
        c1a {@c1a}
        q1 {@q1}
    }
}

# Meter the stops on the lift clock and the stop supply
foreach name {keep_1 keep_2 keep_3 keep_4 keep_5 keep_6 keep_7 keep_8 trim_1 trim_2 trim_3 trim_4 trim_5 hold_8 hold_9 hold_10 hold_23 hold_24 hold_25 hold_26 hold_27 hold_28 hold_29 hold_30 hold_31 hold_32 hold_33 hold_34 hold_35 hold_36 hold_37} {
    set meters [list \
        {clock VDD {@clock_first @clock_second XKP1} net} \
        {restore VDD {@precharge_x @precharge_x_n @latch_x @latch_x_n} net} \
        {refill VDD {XLP} net} \
        {switch VDD {XGP} net} \
        {lift lift_clock {XLC} positive} \
        {sense stop_supply {XSP1 XSP2} net}]
    set diodes {}
    if {![string match trim_* $name]} {
        lappend meters {diodes stop_supply {XDS} net}
        set diodes {XDX XDY XDS XDN XFL XDL XIP1 XIN1 XIP2 XIN2}
    }
    study::set_meters $name $meters
    study::set_area_parts $name [list \
        lift {XKP1 XKP2 XKN1 XKN2 XLC XLH XLP XSW XSO} \
        sense {XSP1 XSP2 XSR XSH XSK} \
        diodes $diodes \
        switch {XGP XGN XCS} \
        limiter {XCL XBY} \
        c1a {@c1a} \
        q1 {@q1} \
        c1b {@sel_switch @c1b_reset @c1b}]
}
