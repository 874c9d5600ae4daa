# =============================================================================
# constraint.sdc  slow clock and port budgets of the logic
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# Slow ring, 15.7 to 21.7 MHz over the corners, constrained at 25 MHz
set period 40.0

create_clock -name clk_slow -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk_slow]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_slow]

# Top bench's firing margin
set_input_delay {*}$outside -max 34.0 [get_ports {win_h win_l}]
# Top bench's capture margin
set_input_delay {*}$outside -min 4.8  [get_ports {win_h win_l}]

# Sampler bench's clock-to-Q, 0.92 ns (ff) to 2.31 ns (ss)
set_input_delay {*}$outside -max 2.4  [get_ports bit_in]
set_input_delay {*}$outside -min 0.9  [get_ports bit_in]

# RST_N and EN are asynchronous, and the reset synchroniser releases them
set_false_path -from [get_ports {rst_n en}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# Corrector needs CODE within 2 ns of the rising edge
set_output_delay {*}$outside -max [expr {$period - 2.0}] [get_ports {code[*]}]

# Microcontroller interface budget
set_output_delay {*}$outside 10.0 [get_ports {cal_done cal_fault rnd rnd_valid}]
