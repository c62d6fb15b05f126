# Routed block netlist for KLayout LVS

source [file join [file dirname [file normalize [info script]]] dycml_rules.tcl]

# Check the inputs
foreach variable {BLOCK_ODB BLOCK_CDL PROJECT_DIR} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    dycml::fail write_block_cdl "$variable is not set"
  }
}
set masters [list \
  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl] \
  [file join $::env(PROJECT_DIR) cells dycml_xor2_1 dycml_xor2_1.cdl] \
  [file join $::env(PROJECT_DIR) cells clkbuf_dyc_4 clkbuf_dyc_4.cdl]]
foreach path [concat [list $::env(BLOCK_ODB)] $masters] {
  if {![file isfile $path]} {
    dycml::fail write_block_cdl "no file $path"
  }
}

# Write the netlist without the fill cells, which hold no device
read_db $::env(BLOCK_ODB)
write_cdl -masters $masters $::env(BLOCK_CDL)
puts "write_block_cdl: wrote $::env(BLOCK_CDL)"
