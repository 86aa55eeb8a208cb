# Routed timing at one corner

foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Estimate the wires from the global routes, as the flow does
source $::env(SET_RC)
estimate_parasitics -global_routing

# Report every path end, worst first
file mkdir $::env(REPORT_DIR)
report_checks -path_delay max -group_path_count 1000 -format end -digits 4 \
  > $::env(REPORT_DIR)/setup.rpt
report_checks -path_delay min -group_path_count 1000 -format end -digits 4 \
  > $::env(REPORT_DIR)/hold.rpt
