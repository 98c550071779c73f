# rppd string generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_rstring $parameters]
rstring::draw $cell $parameters
draw::write $cell $folder
rstring::add_extblock [file join $folder $cell.gds] $cell $root
rstring::netlist [file join $folder $cell.spice] $cell $parameters primitives/rppd_string.tcl
