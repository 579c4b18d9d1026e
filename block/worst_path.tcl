# Worst path of a routed block at tt, from its Liberty files and the flow's SPEF

foreach name {WORST_PATH_RESULTS WORST_PATH_DESIGN WORST_PATH_LIBS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "worst_path.tcl: $name is not set"
  }
}
set results $::env(WORST_PATH_RESULTS)
set design $::env(WORST_PATH_DESIGN)
set libraries $::env(WORST_PATH_LIBS)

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

# The adder slice's carry, which ripples through the four majority gates
report_checks -path_delay max -from [get_ports ci] -to [get_ports co] \
  -fields {slew cap input_pins} -digits 4
