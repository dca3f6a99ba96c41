current_design silgam_trim

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# outside loads and drive
set_load 0.020 [get_ports {code[*] zero}]
set_load 0.010 [get_ports done]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# 5 % on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the comparator decides while clk is low, so high moves no earlier than the falling edge
# and is settled 2.6 ns after the rising edge at the slow corner
set_input_delay {*}$outside -min 2.0 [get_ports high]
set_input_delay {*}$outside -max 2.6 [get_ports high]

# the tester changes start and rst_n after the rising edge, within 1.0 ns
set_input_delay {*}$outside -min 0.0 [get_ports {start rst_n}]
set_input_delay {*}$outside -max 1.0 [get_ports {start rst_n}]

# the dac switch gates and the auto-zero switches need their level 1.0 ns after the edge,
# because the bias settles over the rest of the 8 ns bit
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] zero}]
set_output_delay {*}$outside -max [expr {$clk_period - 1.0}] [get_ports {code[*] zero}]

# the tester reads done within 2.0 ns of the edge
set_output_delay {*}$outside -min 0.0 [get_ports done]
set_output_delay {*}$outside -max [expr {$clk_period - 2.0}] [get_ports done]
