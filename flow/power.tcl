# =============================================================================
# power.tcl  routed logic power at the typical corner
# =============================================================================

source [file join [file dirname [info script]] routed.tcl]

# -----------------------------------------------------------------------------
# Clock and activity
# -----------------------------------------------------------------------------

# Slow clock at 20 MHz, in place of the SDC's 25 MHz bound
create_clock -name clk_slow -period 50.0 [get_ports clk_slow]
set_propagated_clock [all_clocks]

# Data inputs toggle once in ten cycles. RST_N and EN are held high while the
# macro runs, so they get no activity.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports {rst_n en}] -activity 0 -duty 1

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

report_power -digits 6 > $::env(FLOW_REPORT)
