# mi_incprio16 is combinational. A virtual clock stands for the registers
# around it, so that every path from an input to an output is timed.
# The kit blocks share these constraints, and the synthesised one keeps the
# model's module name, so the design is the one that the flow is building.
current_design $::env(DESIGN_NAME)

# The carry of a + inc ripples through sixteen mi_incb_1 at about 0.25 ns a
# bit at tt, and bit 15's sum then feeds its mi_prio_1, so a[0] to grant[15]
# takes about 4.3 ns. 8 ns leaves that path some slack after the I/O delays.
set clk_period 8.0
create_clock -name vclk -period $clk_period

# A fifth of the period goes to the launching and the capturing register
# each, as if the flops sat beside the block.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# inputs driven by a kit buffer, outputs loaded by about four inv_1 inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.009 [all_outputs]
