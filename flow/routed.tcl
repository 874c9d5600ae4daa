# =============================================================================
# routed.tcl  routed logic with its extracted parasitics
# =============================================================================

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
