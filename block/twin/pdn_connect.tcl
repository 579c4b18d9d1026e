# global_connect skips dont_touch instances, which would leave the twin's
# VPWR and VGND open, so the mark is lifted for the power grid step and set
# again by dont_touch.tcl after it.
set twin_cells [get_cells -filter "ref_name != $::env(TAP_CELL_NAME)"]
unset_dont_touch $twin_cells
puts "pdn_connect.tcl: dont_touch lifted on [llength $twin_cells] instances"
