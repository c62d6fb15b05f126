# Cell scripts and their order

namespace eval build {

    # Cells drawn in this session
    variable drawn [list]

    # Draw a cell from its script once
    proc cell {name} {
        variable drawn
        if {$name in $drawn} {
            return
        }
        set script [file join cells $name layout.tcl]
        if {![file exists $script]} {
            error "no layout script $script"
        }
        puts "build: drawing $name from $script"
        uplevel #0 [list source $script]
        lappend drawn $name
    }

    # Draw a cell that another cell instantiates
    # Call it before the caller starts its own frame.
    proc require {name} {
        cell $name
    }
}
