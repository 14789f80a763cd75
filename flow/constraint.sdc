current_design portis_sar

# sort bench clock, 50 MHz at most
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# bench pins
set bench_inputs [get_ports {rst_n start sat}]
set bench_outputs [all_outputs]
set io_delay [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# input of an output pad (sg13g2_IOPadOut4mA c2p, 39 fF)
set_load 0.04 $bench_outputs

set_input_delay $io_delay -clock clk $bench_inputs
set_output_delay $io_delay -clock clk $bench_outputs

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
