# Common-centroid pair generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_pair $parameters]
set units [pair::draw $cell $parameters]
draw::write $cell $folder
pair::netlist [file join $folder $cell.spice] $cell $parameters $units primitives/cc_pair.tcl
