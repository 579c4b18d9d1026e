# Worst path of the routed block at tt, from our Liberty and the flow's SPEF
set results build/block/results/sky130hd/mi_incprio16/base

read_liberty $::env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty lib/mirrorcarry__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design mi_incprio16
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
