# ============================================================================
# ramp_ctrl.sdc  timing constraints of ramp_ctrl
# ============================================================================

current_design ramp_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 10.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set inputs  [get_ports {RST_N ENABLE RANGE COMP}]
set outputs [get_ports {SAMPLE RESET COARSE CODE[*] VALID OVER}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.010 $outputs
set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Synchronous ports
# ----------------------------------------------------------------------------
# RST_N is timed as a synchronous input, so that the recovery and removal
# checks at the two release flops are reported.
set_input_delay  -clock clk -max 2.0 [get_ports {RST_N RANGE}]
set_input_delay  -clock clk -min 0.5 [get_ports {RST_N RANGE}]
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# COMP and ENABLE have no phase relation to CLK and each drives only the
# first flop of a two-flop synchroniser, whose second flop absorbs its
# metastability. Their hold check is false, since every arrival is equally
# valid, and the setup check is replaced by a bound of half a period from the
# pin, which keeps the first flop close to its port.
set_input_delay -clock clk 0.0 [get_ports {COMP ENABLE}]
set_false_path -hold -from [get_ports {COMP ENABLE}]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from [get_ports {COMP ENABLE}]
