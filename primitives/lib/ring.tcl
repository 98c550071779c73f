# Stand-alone guard ring, shared by the substrate and n-well families

namespace eval ring {}

proc ring::build {kind cell folder parameters generator} {
    set parameters [params::check_ring $parameters]
    set width [dict get $parameters width]
    set height [dict get $parameters height]
    set ring [dict get $parameters ring]
    load $cell -silent
    draw::$kind 0 0 $width $height $ring
    draw::pin ring metal1 [expr {-$ring}] [expr {-$ring}] 0 0 1
    draw::write $cell $folder
    netlist::write [file join $folder $cell.spice] $cell {ring} {} $generator
}
