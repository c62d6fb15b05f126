# Drawing primitives

namespace eval draw {

    # Round a coordinate to the 5 nm grid
    proc snap {value} {
        return [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }

    # Set the box from two corners in microns
    proc box {x1 y1 x2 y2} {
        set left [snap [expr {min($x1, $x2)}]]
        set right [snap [expr {max($x1, $x2)}]]
        set bottom [snap [expr {min($y1, $y2)}]]
        set top [snap [expr {max($y1, $y2)}]]
        magic::box values ${left}um ${bottom}um ${right}um ${top}um
    }

    # Paint one rectangle
    proc rect {layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }

    # Paint a rectangle given by its centre and size
    proc centred {layer x y width height} {
        set half_width [expr {$width / 2.0}]
        set half_height [expr {$height / 2.0}]
        rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
            [expr {$x + $half_width}] [expr {$y + $half_height}]
    }

    # Paint a horizontal wire along y
    proc hwire {layer y x1 x2 {width 0.20}} {
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # Paint a vertical wire along x
    proc vwire {layer x y1 y2 {width 0.20}} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # Paint one via square with its metals
    # The metal below takes 0.01 um beside the cut and the metal above 0.005 um;
    # each reaches 0.05 um past the cut along its own direction.
    proc via {cut below above x y below_direction above_direction} {
        set half [expr {$::rules::via_size / 2.0}]
        set cut_half [expr {$half - 0.005}]
        set end [expr {$cut_half + $::rules::via_end}]
        foreach layer [list $below $above] direction [list $below_direction $above_direction] \
            side [list [expr {$cut_half + $::rules::via_side}] $half] {
            if {$direction eq "vertical"} {
                rect $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
            } else {
                rect $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
            }
        }
        centred $cut $x $y $::rules::via_size $::rules::via_size
    }

    # Paint a via from Metal1 to Metal2
    proc via1 {x y {metal1 vertical} {metal2 ""}} {
        if {$metal2 eq ""} {
            set metal2 $metal1
        }
        via via1 m1 m2 $x $y $metal1 $metal2
    }

    # Paint a via from Metal2 to Metal3
    proc via2 {x y {metal2 horizontal} {metal3 ""}} {
        if {$metal3 eq ""} {
            set metal3 $metal2
        }
        via via2 m2 m3 $x $y $metal2 $metal3
    }

    # Paint a vertical Metal2 jumper long enough for the minimum area
    proc jumper {x y1 y2 {width 0.20}} {
        set low [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        set shortest [expr {$::rules::metal2_area / $width}]
        if {$high - $low < $shortest} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - $shortest / 2.0}]
            set high [expr {$middle + $shortest / 2.0}]
        }
        vwire m2 $x $low $high $width
    }

    # Paint a poly contact on its square poly pad
    proc poly_contact {x y} {
        centred poly $x $y $::rules::poly_pad $::rules::poly_pad
        centred pc $x $y $::rules::contact_size $::rules::contact_size
    }

    # Paint a rectangle grown to a minimum area
    # The rectangle grows from its fixed side: left, right, down or up.
    proc area_rect {layer x1 y1 x2 y2 area grow} {
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        set along [expr {$grow in {left right} ? $area / $height : $area / $width}]

        # Round the length up to the grid, so that snapping cannot lose area
        set along [expr {ceil($along / 0.005 - 1e-6) * 0.005}]
        switch -- $grow {
            left {set x1 [expr {min($x1, $x2 - $along)}]}
            right {set x2 [expr {max($x2, $x1 + $along)}]}
            down {set y1 [expr {min($y1, $y2 - $along)}]}
            up {set y2 [expr {max($y2, $y1 + $along)}]}
        }
        rect $layer $x1 $y1 $x2 $y2
    }

    # Paint a rectangle that stretches a box up or down to y
    proc stretch {layer bounds y} {
        lassign $bounds x1 y1 x2 y2
        rect $layer $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
    }

    # Paint the bounding rectangle of several boxes
    proc span {layer args} {
        set xs [list]
        set ys [list]
        foreach bounds $args {
            lassign $bounds x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        rect $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    }
}
