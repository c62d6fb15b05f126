# Views written from the layout

namespace eval output {

    # Run a script in a folder and come back
    proc inside {folder script} {
        set home [pwd]
        file mkdir $folder
        cd $folder
        set failed [catch {uplevel 1 $script} message options]
        cd $home
        if {$failed} {
            return -options $options $message
        }
    }

    # Print what Magic left as feedback while writing GDS
    proc report_feedback {} {
        set count [feedback count]
        if {$count > 0} {
            puts "output: $count feedback entries"
            set seen [dict create]
            for {set index 0} {$index < $count} {incr index} {
                feedback find $index
                set why [feedback why]
                dict incr seen $why
            }
            dict for {why times} $seen {
                puts "output:   $times x $why"
            }
            feedback clear
        }
    }

    # Return a cell and every cell below it
    proc hierarchy {cell} {
        set cells [list $cell]
        foreach child [cellname list children $cell] {
            foreach name [hierarchy $child] {
                if {$name ni $cells} {
                    lappend cells $name
                }
            }
        }
        return $cells
    }

    # Write the layout, GDS and LEF of one cell
    # Kind "block" writes CLASS BLOCK; kind "row" writes CLASS CORE on CoreSite.
    proc write {cell kind} {
        load $cell
        units microns
        select top cell

        # Set the LEF class
        if {$kind eq "block"} {
            property LEFclass BLOCK
        } else {
            property LEFclass CORE
            property LEFsite CoreSite
            property LEFsymmetry "X Y"
        }

        # Save the layout with bare cell names
        # Saving under a path would rename the cell and its LEF macro.
        set cells [hierarchy $cell]
        inside [file join build mag] {
            writeall force {*}$cells
        }
        puts "output: saved build/mag/$cell.mag"

        # Write GDS
        inside [file join build gds] {
            gds write $cell.gds
        }
        report_feedback
        puts "output: wrote build/gds/$cell.gds"

        # Write LEF with each pin on its labelled shape alone
        # The rest of a pin's net goes into OBS, so a router lands only on the pin.
        inside [file join build lef] {
            lef write $cell -pinonly
        }
        puts "output: wrote build/lef/$cell.lef"
    }
}
