read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)

set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
read_spef $::env(FINAL_SPEF)

# worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# cells without fill
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cell count $cells"
puts [format "cell area %.1f um2" $area]

# paths
report_checks -path_delay max -group_path_count 3 -format end -digits 3
report_checks -path_delay min -group_path_count 3 -format end -digits 3
report_checks -path_delay max -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -digits 3 -fields {slew cap fanout}

# register bus and outputs
report_checks -path_delay max -from [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}] -digits 3
report_checks -path_delay min -from [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}] -digits 3
report_checks -path_delay max -to [get_ports {REG_RDATA[*]}] -digits 3
report_checks -path_delay min -to [get_ports {REG_RDATA[*]}] -digits 3
report_checks -path_delay max -to [get_ports {BAND[*] ICP[*] FRC FSEL[*] EN_BIAS EN_VCO EN_CP GATE CLR ERR}] -digits 3
report_checks -path_delay min -to [get_ports {BAND[*] ICP[*] FRC FSEL[*] EN_BIAS EN_VCO EN_CP GATE CLR ERR}] -digits 3

# limits and coverage
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
