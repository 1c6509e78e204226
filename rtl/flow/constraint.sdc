# hubal_cal at 4.096 kHz, read by the stock flow at its slow and fast corners
current_design hubal_cal

set clk_period 244140.625
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every logic input and output crosses a kit buffer in hubal_top.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# cal_en and cmp are asynchronous and meet a two-flop synchroniser; rst_n clears
# every register. They and the outputs get a fifth of the period each way, early
# and late, so hold and removal are checked against the built tree.
set io_delay [expr {$clk_period * $clk_io_pct}]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $non_clock_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
