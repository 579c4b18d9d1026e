# global_connect skips dont_touch instances, which would leave our cells'
# VPWR and VGND open, so the mark is lifted for the power grid step and
# set again by dont_touch.tcl after it.
set library_cells [get_cells -filter "ref_name =~ mi_*"]
unset_dont_touch $library_cells
puts "pdn_connect.tcl: dont_touch lifted on [llength $library_cells] mi_ instances"
