# keep our cells through buffer removal and repair
set library_cells [get_cells -filter "ref_name =~ mi_*"]
if { [llength $library_cells] == 0 } {
  error "dont_touch.tcl: no mi_ instance in the netlist"
}
set_dont_touch $library_cells
puts "dont_touch.tcl: [llength $library_cells] mi_ instances set dont_touch"
