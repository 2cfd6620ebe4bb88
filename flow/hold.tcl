# ------------------------------------------------------------------
# hold.tcl : hold repair after global routing
# ------------------------------------------------------------------

# The flow's repair after global routing inserts no hold buffer while any
# setup path fails, which left phyupd_ack short of the ref8 fall. This pass
# lets hold buffers in regardless, then reroutes the nets it touched.
set hold_margin 0.1
if { [info exists ::env(HOLD_SLACK_MARGIN)] } {
  set hold_margin $::env(HOLD_SLACK_MARGIN)
}

log_cmd repair_timing -hold -hold_margin $hold_margin -allow_setup_violations -verbose

global_route -start_incremental
detailed_placement
global_route -end_incremental

estimate_parasitics -global_routing
write_guides $::env(RESULTS_DIR)/route.guide
