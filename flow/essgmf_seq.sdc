current_design essgmf_seq

# CLOCK
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# ASYNCHRONOUS INPUTS
# en and bias_ok change with no relation to clk. They open the clock gate and
# clear the two-stage synchroniser, which releases the counter's reset on the
# gated clock, so no path from these ports is timed.
set_false_path -from [get_ports {en bias_ok}]

# OUTPUTS
# qfg_rst and ready drive the kit's driver cells and the analog switches, which
# sample nothing, so a fifth of the period is kept for them.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {qfg_rst ready}]
set_load 0.01 [get_ports {qfg_rst ready}]

# EDGES AND DERATE
set_input_transition 1.0 [all_inputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
