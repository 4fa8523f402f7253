# kt_ctrl slack at one corner

# Load the routed block at one corner
read_liberty $::env(KT_LIB)
read_db $::env(KT_ODB)
read_sdc $::env(KT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(KT_SPEF)

# Time through the clears, as the flow does
source $::env(KT_FLOW_DIR)/preset_clear.tcl

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# Print the figures
puts "kt_slack setup [format %.4f [sta::worst_slack -max]]"
puts "kt_slack hold [format %.4f [sta::worst_slack -min]]"

# Count the logic cells
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
puts "kt_cells $cells"
puts "kt_area [format %.2f [expr {$area / double($dbu * $dbu)}]]"
