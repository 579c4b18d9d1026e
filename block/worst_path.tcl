# Worst path of a routed block at tt, from its Liberty files and the flow's SPEF

# Ours unless the environment names another block
proc setting { name default } {
  if { [info exists ::env($name)] } {
    return $::env($name)
  }
  return $default
}

set results [setting WORST_PATH_RESULTS build/block/results/sky130hd/mi_incprio16/base]
set design [setting WORST_PATH_DESIGN mi_incprio16]
set libraries [setting WORST_PATH_LIBS [list \
  $::env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  lib/mirrorcarry__tt_025C_1v80.lib]]

if { [llength $libraries] == 0 } {
  error "worst_path.tcl: WORST_PATH_LIBS names no Liberty file"
}
foreach library $libraries {
  read_liberty $library
}
read_verilog $results/6_final.v
link_design $design
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4

# The kit twin's worst path runs up its or2 chain to any, so the path that the
# blocks are compared on is reported on its own as well.
report_checks -path_delay max -from [get_ports {a[0]}] -to [get_ports {grant[15]}] \
  -fields {slew cap input_pins} -digits 4
