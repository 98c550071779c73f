# npn13G2 pair generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_npn_pair $parameters]
set arrangement [npn::draw $cell $parameters $device_gds]
npn::write $cell $folder
npn::netlist [file join $folder $cell.spice] $cell $parameters $arrangement primitives/npn_pair.tcl
