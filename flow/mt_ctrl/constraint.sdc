# ----------------------------------------------------------------------------
# constraint.sdc         mt_ctrl at 1 MHz with on-chip variation
# ----------------------------------------------------------------------------

current_design mt_ctrl

set clock_period 1000.0
set port_share   0.2
set port_delay   [expr {$clock_period * $port_share}]

# ----------------------------------------------------------------------------
# Clock and ports
# ----------------------------------------------------------------------------

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay  $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# The comparator is strobed while clk is low, so its decision is timed from
# the falling edge and has half a period less to reach the search register.
set_input_delay  $port_delay -clock clk -clock_fall [get_ports cmp]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
