# Extract CELL of GDS into OUT/CELL.spice, run from the folder that gets the .ext files

proc fail {message} {
    puts stderr "extract.tcl: error: $message"
    exit 1
}

# Inputs
foreach name {GDS CELL OUT MODE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds $::env(GDS)
set cell $::env(CELL)
set out $::env(OUT)
set mode $::env(MODE)
if {$mode ni {lvs pex}} {
    fail "MODE must be lvs or pex, not '$mode'"
}
if {![file readable $gds]} {
    fail "cannot read $gds"
}
if {![file isdirectory $out]} {
    fail "output folder $out does not exist"
}
set netlist [file join $out $cell.spice]
file delete -force $cell.ext $netlist

# The kit's .magicrc puts its cell libraries on the search path, and load
# falls back on them when a name is not in memory. Search the run folder
# only, so a cell missing from the GDS can never be read from the kit.
path search [pwd]

# Layout
gds read $gds
if {$cell ni [cellname list allcells]} {
    fail "cell $cell is not in $gds"
}
load $cell
if {[cellname list self] ne $cell} {
    fail "could not load $cell"
}

# Extraction. Ports are the pin shapes as the GDS reader made them. A label
# is never turned into a port here, because that would hide a missing pin shape.
extract all
if {![file exists $cell.ext]} {
    fail "extract wrote no $cell.ext in [pwd]"
}
set problems [feedback count]
if {$problems > 0} {
    for {set index 1} {$index <= $problems} {incr index} {
        feedback find $index
    }
    fail "extraction of $cell left $problems feedback entries"
}

# Netlist
ext2spice lvs
if {$mode eq "pex"} {
    ext2spice cthresh 0
}
if {[catch {ext2spice -o $netlist} message]} {
    fail "ext2spice failed: $message"
}
if {![file exists $netlist]} {
    fail "ext2spice wrote no $netlist"
}
set handle [open $netlist]
set found 0
foreach line [split [read $handle] "\n"] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
        set found 1
    }
}
close $handle
if {!$found} {
    fail "$netlist has no .subckt $cell"
}

quit -noprompt
