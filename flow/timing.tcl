# Routed timing of lna_sequencer at the slow and fast corners

read_db $::env(RESULTS_DIR)/5_route.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef
file delete lna_sequencer.totCap

# worst slack at each corner
# A corner with no timed path reports an infinite slack, which must fail.
foreach corner {slow fast} {
  foreach {check path} {setup max hold min} {
    set slack [sta::worst_slack -$path -corner $corner]
    if {abs($slack) > 1e6} {
      error "no $check path timed at the $corner corner"
    }
    puts "${check}_slack_$corner = [format %.4f $slack]"
  }
}
check_setup -verbose > $::env(REPORTS_DIR)/timing_check_setup.rpt

report_checks -path_delay max -corner slow -format full_clock_expanded > $::env(REPORTS_DIR)/timing_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded > $::env(REPORTS_DIR)/timing_hold_fast.rpt

# netlist for the pin loads, without fillers and taps
source $::env(SCRIPTS_DIR)/util.tcl
write_verilog -remove_cells [find_physical_only_masters] $::env(RESULTS_DIR)/5_route.v
