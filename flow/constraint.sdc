# ============================================================
# constraint.sdc -- clock and port budgets of dsm_ctrl
# ============================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------ clock
set clk_period 488.281
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------ drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ------------------------------------------------------------ derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------ ports
# bit_in is decided at the clk fall and is valid at most 3 ns later, so its
# budget counts half a period from the rising edge that registers it.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period / 2 + 3.0}] [get_ports bit_in]
set_input_delay  {*}$outside -min [expr {$clk_period / 2}]       [get_ports bit_in]
set_input_delay  {*}$outside -max [expr {$clk_period * 0.2}]     [get_ports rst_n]
set_input_delay  {*}$outside -min 0.0                            [get_ports rst_n]
set_output_delay {*}$outside -max [expr {$clk_period * 0.2}]     [get_ports {dout valid rst}]
set_output_delay {*}$outside -min 0.0                            [get_ports {dout valid rst}]
