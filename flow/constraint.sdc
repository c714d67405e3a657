# Trim logic on the microcontroller's 50 MHz clock

current_design sutmix_trim

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ports
set inputs [get_ports {start cmp load code_in[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is asynchronous to clk and has no input delay. We bound its release at
# every register to half a period and drop the removal check.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# 5% derate on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
