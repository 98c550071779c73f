# cap_cmim array generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_cmim $parameters]
cmim::draw $cell $parameters
draw::write $cell $folder
cmim::netlist [file join $folder $cell.spice] $cell $parameters primitives/cmim_array.tcl
