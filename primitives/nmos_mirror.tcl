# nmos mirror generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_mirror $parameters sg13_lv_nmos]
lassign [mirror::draw $cell $parameters n] units rail
draw::write $cell $folder
mirror::netlist [file join $folder $cell.spice] $cell $parameters $units $rail primitives/nmos_mirror.tcl
