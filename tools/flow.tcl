# Ankora control logic, routed timing at one corner

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design ankora_ctrl
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [get_clocks {clk capture}]

# Stop on unclocked or unconstrained paths
if {![check_setup -verbose]} {
  puts "flow: check_setup found gaps in the constraints"
  exit 1
}

report_parasitic_annotation -report_unannotated

# Write the worst paths for the reader
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $::env(FLOW_PATHS)

# Report the figures that tools/flow.py reads
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -from [get_clocks capture] -to [get_ports {sel[*]}] -format end -digits 4
