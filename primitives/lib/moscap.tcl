# MOS-capacitor arrays: sg13_lv_pmos units with separate gate, channel and well

namespace eval moscap {
    variable clearance 0.6
    variable ring 0.7
    variable ports {g c w}
}

proc moscap::draw {cell parameters} {
    variable clearance
    variable ring
    variable ports

    set end $mirror::end
    set shared $mirror::shared
    set column $mirror::column
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set count [dict get $parameters count]
    set length [expr {2 * $end + $count * $l + ($count - 1) * $shared}]

    # one strip, a finger for each unit
    set device [dict create type p name sg13_lv_pmos w $w x 0.0 y 0.0 length $length diffusion pdiff]
    switch::place_devices $cell [list $device] $l $count

    # every contact column down to the channel bus
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns [expr {$end - $column + $index * ($l + $shared)}]
    }
    foreach center $columns {
        draw::rect metal1 [expr {$center - 0.13}] -0.20 [expr {$center + 0.13}] 0.10
    }
    set first [lindex $columns 0]
    set last [lindex $columns end]
    draw::rect metal1 [expr {$first - 0.13}] -0.60 [expr {$last + 0.13}] -0.20

    # gate row over the generator's bars
    draw::rect metal1 $first [expr {$w + 0.14}] $last [expr {$w + 0.40}]

    # n-well ring
    set left [expr {-$clearance}]
    set right [expr {$length + $clearance}]
    set bottom [expr {-0.60 - $clearance}]
    set top [expr {$w + 0.70 + $clearance}]
    draw::guard p $left $bottom $right $top $ring

    set places [dict create \
        g [list metal1 $first [expr {$w + 0.19}] [expr {$first + 0.20}] [expr {$w + 0.35}]] \
        c [list metal1 [expr {$first - 0.10}] -0.50 [expr {$first + 0.10}] -0.30] \
        w [list metal1 [expr {$left - $ring}] [expr {$bottom - $ring}] $left $bottom]]
    set index 1
    foreach name $ports {
        draw::pin $name {*}[dict get $places $name] $index
        incr index
    }
}

proc moscap::netlist {path cell parameters generator} {
    variable ports
    set lines {}
    for {set unit 1} {$unit <= [dict get $parameters count]} {incr unit} {
        lappend lines [netlist::mos XU$unit c g c w sg13_lv_pmos [dict get $parameters w] [dict get $parameters l]]
    }
    netlist::write $path $cell $ports $lines $generator
}
