# ============================================================================
# write_cdl.tcl  gate netlist of ramp_ctrl as a kit-cell subcircuit
# ============================================================================
# openroad -no_init -exit flow/write_cdl.tcl, from the repository root

set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set gates   build/ramp_ctrl/ramp_ctrl_synth.v
set netlist build/ramp_ctrl/ramp_ctrl.cdl

# Subcircuit pins in the order that benches/power.sp connects
set pins {CLK COARSE CODE[0] CODE[1] CODE[2] CODE[3] CODE[4] CODE[5] CODE[6]
          CODE[7] COMP ENABLE OVER RANGE RESET RST_N SAMPLE VALID VDD VSS}

# ----------------------------------------------------------------------------
# Read and link
# ----------------------------------------------------------------------------
read_lef     $kit/lef/sg13g2_tech.lef
read_lef     $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $gates
link_design  ramp_ctrl

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The synthesised module has no supply ports, so VDD and VSS get block
# terminals here. Without them write_cdl leaves both nets inside the cell.
set block [ord::get_db_block]
foreach supply {VDD VSS} {
  set term [odb::dbBTerm_create [$block findNet $supply] $supply]
  $term setIoType INOUT
}

# ----------------------------------------------------------------------------
# Net names that SPICE would merge
# ----------------------------------------------------------------------------
# SPICE ignores case and reads 0 and gnd as ground, so the inner rst_n would
# be shorted to the port RST_N. Such inner nets get a suffix.
set taken {0 gnd}
foreach term [$block getBTerms] {
  lappend taken [string tolower [$term getName]]
}
foreach net [$block getNets] {
  if { [llength [$net getBTerms]] > 0 } { continue }
  set name [$net getName]
  set key  [string tolower $name]
  if { $key in $taken } {
    set index 1
    while { [string tolower "${name}_$index"] in $taken || [$block findNet "${name}_$index"] ne "NULL" } {
      incr index
    }
    $net rename "${name}_$index"
    set key [string tolower "${name}_$index"]
  }
  if { $key in $taken } {
    error "write_cdl: net $name still clashes with another name"
  }
  lappend taken $key
}

# ----------------------------------------------------------------------------
# Write and check the pin order
# ----------------------------------------------------------------------------
write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $netlist

set file [open $netlist]
set text [string map {"\n+" " "} [read $file]]
close $file
regexp -line {^\.SUBCKT ramp_ctrl (.*)$} $text -> written
if {![info exists written] || [join $written] ne [join $pins]} {
  file delete $netlist
  error "write_cdl: pins of ramp_ctrl are not in the order of benches/power.sp"
}
