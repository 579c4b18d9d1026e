# Every instance of the netlist is kept through buffer removal and repair. The
# well taps, placed after the floorplan, are not part of the netlist.
set twin_cells [get_cells -filter "ref_name != $::env(TAP_CELL_NAME)"]
if { [llength $twin_cells] == 0 } {
  error "dont_touch.tcl: no instance in the netlist"
}
set_dont_touch $twin_cells
puts "dont_touch.tcl: [llength $twin_cells] instances set dont_touch"
