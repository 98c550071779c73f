# MOS-capacitor array generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_moscap $parameters]
moscap::draw $cell $parameters
draw::write $cell $folder
moscap::netlist [file join $folder $cell.spice] $cell $parameters primitives/moscap_array.tcl
