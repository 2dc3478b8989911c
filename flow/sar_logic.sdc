# ----------------------------------------------------------------------------
# sar_logic.sdc  timing constraints of the SAR logic
# ----------------------------------------------------------------------------
current_design sar_logic

set period    100000.0
set io_budget [expr {0.2 * $period}]

# clock
# Phases are ANDs of rising- and falling-edge registers, so the waveform is
# given with its falling edge at exactly half the period.
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ports
set inputs  [get_ports {rst_n comp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# cmp_rst follows clk through one gate, so OpenSTA times it with the clock as
# data against the same output budget as the registered outputs.
set_input_delay  -clock clk -max $io_budget $inputs
set_input_delay  -clock clk -min 0          $inputs
set_output_delay -clock clk -max $io_budget $outputs
set_output_delay -clock clk -min 0          $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
