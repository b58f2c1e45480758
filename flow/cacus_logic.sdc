source /opt/signoff/sdc.tcl

# modulator clock, 4.096 MHz
set clk_period 244.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {rst_n order2 bs}]
set outputs [get_ports {data[*] valid}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs
set_load 0.02 [get_ports dith]

# inputs arrive within 20% of the period, and outputs are taken 20% before the next edge
set budget [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The modulator takes dith on its own delayed clock, 6 ns or more after the edge at its clk pin, which
# is the port here, so dith must settle within 3 ns of the edge at the port, tree included.
set_output_delay -clock clk -max [expr {$clk_period - 3.0}] [get_ports dith]
set_output_delay -clock clk -min 0.0 [get_ports dith]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
