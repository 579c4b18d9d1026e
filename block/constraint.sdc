# mi_incprio16 is combinational. A virtual clock stands for the registers
# around it, so that every path from an input to an output is timed.
current_design mi_incprio16

# 5 ns leaves room for the 16-bit carry ripple and the 16-bit priority chain
# in series (inc to grant[15]) at tt
set clock_period 5.0
create_clock -name vclk -period $clock_period

# A fifth of the period goes to the launching and the capturing register
# each, as if the flops sat beside the block.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# inputs driven by a kit buffer, outputs loaded by about four inv_1 inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.009 [all_outputs]
