# Switch generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_switch $parameters]
switch::draw $cell $parameters
draw::write $cell $folder
switch::netlist [file join $folder $cell.spice] $cell $parameters primitives/switch.tcl
