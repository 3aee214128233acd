current_design encoder

# CLOCK
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
# Every cell and net delay is taken 5% short on early paths and 5% long on late ones.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# PORT BUDGETS
# The transmitter logic ahead and the serialiser behind share this clock, so each side gets a plain
# 20% of the period. Delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
