# Worst setup and hold slack of the routed logic at one library corner,
# with a 5% derate early and late on cells and nets

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
if {[file exists $::env(RESULTS)/6_final.spef]} {
  read_spef $::env(RESULTS)/6_final.spef
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
  puts "note: no 6_final.spef, so the wires are estimated from placement"
}
set_propagated_clock [all_clocks]

foreach type {cell_delay net_delay} {
  set_timing_derate -early -$type 0.95
  set_timing_derate -late -$type 1.05
}

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_%s_ns = %.4f" $::env(CORNER) [expr {$setup * 1e9}]]
puts [format "hold_%s_ns = %.4f" $::env(CORNER) [expr {$hold * 1e9}]]
report_design_area
