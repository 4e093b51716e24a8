# March C- controller at 200 MHz

current_design march_c

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {rst_n start q[*]}]
set macro_inputs [get_ports {cs we addr[*] data[*]}]
set status [get_ports {busy done fail fail_addr[*] fail_element[*] fail_background fail_bits[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $macro_inputs
set_load 0.010 $status

# Port delays count from the mean clock arrival at the registers, where the
# macro's own CLK is taken to arrive.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# macro inputs: the plan's setup budget of 0.6 ns (0.20 ns measured) and
# hold of 0.1 ns at the macro's rising edge
set_output_delay {*}$outside -max 0.6 $macro_inputs
set_output_delay {*}$outside -min -0.1 $macro_inputs

# Q of a read: valid 2.3 ns after the edge at ss, held until 0.9 ns after the next
set_input_delay {*}$outside -max 2.3 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.9 [get_ports {q[*]}]

# start, reset release and status: a fifth of the period outside the block
set_input_delay {*}$outside -max 1.0 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n start}]
set_output_delay {*}$outside -max 1.0 $status
set_output_delay {*}$outside -min 0.0 $status
