# Build one cell from its layout script

# Read the cell name
if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "build: set CELL to the cell name"
    exit 1
}
set cell $env(CELL)
puts "build: $cell"

# Load the procedures, draw the cell and write its views
if {[catch {
    foreach part {rules draw devices frame pins array dycml cells output} {
        source [file join layout $part.tcl]
    }
    build::cell $cell
    output::write $cell $frame::kind
} message]} {
    puts stderr "build: $cell failed: $message"
    puts stderr $::errorInfo
    exit 1
}
puts "build: $cell done"
quit -noprompt
