# pmos mirror generator, sourced by primitives/build.tcl inside Magic

set parameters [params::check_mirror $parameters sg13_lv_pmos]
lassign [mirror::draw $cell $parameters p] units rail
draw::write $cell $folder
mirror::netlist [file join $folder $cell.spice] $cell $parameters $units $rail primitives/pmos_mirror.tcl
