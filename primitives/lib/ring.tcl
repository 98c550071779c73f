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
    netlist::write [file join $folder $cell.spice] $cell {ring} [list [tie $kind $width $height $ring]] $generator
}

# The ring as the kit's tie device, which only its LVS deck reads; signoff takes it as a wire
proc ring::tie {kind width height ring} {
    set outer_width [expr {$width + 2 * $ring}]
    set outer_height [expr {$height + 2 * $ring}]
    set area [expr {$outer_width * $outer_height - $width * $height}]
    set perimeter [expr {2 * ($outer_width + $outer_height + $width + $height)}]
    lassign [dict get {sub_ring {ptap1 sub} nwell_ring {ntap1 well}} $kind] device body
    return [format "R1 ring %s %s A=%gp P=%gu" $body $device $area $perimeter]
}
