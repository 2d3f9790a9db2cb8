set lclk_period 10.0
set fdivl_period 5.0

# clocks
create_clock -name LCLK -period $lclk_period [get_ports LCLK]
create_clock -name FDIVL -period $fdivl_period [get_ports FDIVL]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# read again once the tree is built, when the port delays must count from the real clock arrival
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register bus, launched and captured by the user on LCLK
set bus_setup 3.5
set bus_hold 0.0
set bus_output_max 2.5
set bus_output_min 0.2
set bus_inputs [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
set bus_outputs [get_ports {REG_RDATA[*]}]
set_input_delay -clock LCLK -max [expr {$lclk_period - $bus_setup}] $bus_inputs
set_input_delay -clock LCLK -min $bus_hold $bus_inputs
set_output_delay -clock LCLK -max [expr {$lclk_period - $bus_output_max}] $bus_outputs
set_output_delay -clock LCLK -min [expr {-$bus_output_min}] $bus_outputs

# outputs to the analog blocks, which keep half the period
set analog_outputs [get_ports {BAND[*] ICP[*] FRC FSEL[*] EN_BIAS EN_VCO EN_CP GATE CLR ERR}]
set_output_delay -clock LCLK -max [expr {0.5 * $lclk_period}] $analog_outputs
set_output_delay -clock LCLK -min 0.0 $analog_outputs

# crossings
proc crossing_pins {patterns count} {
  set pins [get_pins $patterns]
  if {[llength $pins] != $count} {
    error "expected $count crossing pins for $patterns, found [llength $pins]"
  }
  return $pins
}
set gray_bus [crossing_pins {detector.gray_meta*/D} 12]
set into_lclk [crossing_pins {detector.request_meta*/D detector.gap_meta*/D} 2]
set into_fdivl [crossing_pins {detector.toggle_meta*/D detector.ack_meta*/D detector.locked_meta*/D} 3]
set reset_pins [crossing_pins {reset_sync.*/RESET_B detector.fdivl_rst_*/RESET_B} 4]
set lock_clear [crossing_pins {detector.lock_out*/RESET_B} 1]

# each crossing is held to one FDIVL period rather than cut, so that the Gray
# bits land within one count of each other and every handshake keeps its latency
set crossing_bound $fdivl_period
set_max_delay -ignore_clock_latency -from [get_clocks FDIVL] -to $gray_bus $crossing_bound
set_max_delay -ignore_clock_latency -from [get_clocks FDIVL] -to $into_lclk $crossing_bound
set_max_delay -ignore_clock_latency -from [get_clocks LCLK] -to $into_fdivl $crossing_bound
set_false_path -hold -to $gray_bus
set_false_path -hold -to $into_lclk
set_false_path -hold -to $into_fdivl

# RST_N is asserted asynchronously and released through the synchronisers
set_max_delay -from [get_ports RST_N] -to $reset_pins $crossing_bound
set_max_delay -from [get_ports RST_N] -to $lock_clear $crossing_bound
set_false_path -hold -from [get_ports RST_N]

# the LCLK side's loss of lock clears LOCK in the FDIVL domain, and the clear is
# released while that flip-flop's input is still low, so removal is not checked
set_max_delay -ignore_clock_latency -from [get_clocks LCLK] -to $lock_clear $crossing_bound
set_false_path -hold -to $lock_clear

# Q is static for three LCLK cycles before the count register takes it
set_max_delay -from [get_ports {Q[*]}] $lclk_period
set_false_path -hold -from [get_ports {Q[*]}]

# LOCK comes from an FDIVL flip-flop, and the flow has no clock for the user's side of it
set_max_delay -ignore_clock_latency -to [get_ports LOCK] $crossing_bound
set_false_path -hold -to [get_ports LOCK]
