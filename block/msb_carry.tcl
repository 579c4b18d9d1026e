# MSB carry of a routed block, inc to cout, with every a bit held at 1
foreach name {RESULTS DESIGN LIBERTY SLEW LOAD} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "msb_carry.tcl: error: $name is not set"
    exit 1
  }
}

# Design and parasitics
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(RESULTS)/6_final.v
link_design $::env(DESIGN)

# WIRING=none leaves the SPEF out, for the wiring's share of the arrival.
# read_spef is silent on nets that the file leaves out.
if { [info exists ::env(WIRING)] && $::env(WIRING) eq "none" } {
  puts "msb_carry.tcl: unwired"
} else {
  read_spef $::env(RESULTS)/6_final.spef
  puts "msb_carry.tcl: annotation"
  report_parasitic_annotation -report_unannotated
}

# The block's own SDC is not read, because its driving cell and input
# delay on inc would replace the bare ramp that ngspice applies.
set_case_analysis 1 [get_ports {a[*]}]
set_input_transition $::env(SLEW) [get_ports inc]
set_load $::env(LOAD) [get_ports cout]

# Both edges
foreach edge {rise fall} {
  puts "msb_carry.tcl: edge $edge"
  report_checks -unconstrained -path_delay max -from [get_ports inc] -${edge}_to [get_ports cout] \
    -fields {slew cap input_pins} -digits 4
}
