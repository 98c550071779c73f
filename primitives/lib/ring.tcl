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

# The ring as the kit's tie device, which only its LVS deck reads; signoff takes it as a wire.
# Area and perimeter are counted in grid steps and written exactly, since the deck compares them.
proc ring::tie {kind width height ring} {
    foreach name {width height ring} {
        set $name [expr {round([set $name] * 200)}]
    }
    set outer_width [expr {$width + 2 * $ring}]
    set outer_height [expr {$height + 2 * $ring}]
    set area [expr {($outer_width * $outer_height - $width * $height) * 25}]
    set perimeter [expr {2 * ($outer_width + $outer_height + $width + $height) * 5}]
    lassign [dict get {sub_ring {ptap1 sub} nwell_ring {ntap1 well}} $kind] device body
    return [format "R1 ring %s %s A=%sp P=%su" $body $device [decimal $area 6] [decimal $perimeter 3]]
}

# A whole number of 10^-places written as a decimal, without rounding
proc ring::decimal {count places} {
    set text [format %0*d [expr {$places + 1}] $count]
    set whole [string range $text 0 end-$places]
    set fraction [string trimright [string range $text end-[expr {$places - 1}] end] 0]
    if {$fraction eq ""} {
        return $whole
    }
    return $whole.$fraction
}
