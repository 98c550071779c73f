# Switches from sg13_lv_nmos and sg13_lv_pmos: an nmos switch, a transmission gate and an inverter

namespace eval switch {
    variable clearance 0.6
    # space from the substrate ring to the n-well of the pmos ring (NW.f asks for 0.24)
    variable gap 0.6
    variable rings {n 0.6 p 0.7}
}

# Ports of each kind, in the order of the subcircuit
proc switch::ports {kind} {
    return [dict get {
        nmos {a b g VSS}
        tgate {a b g gb VDD VSS}
        inverter {in out VDD VSS}
    } $kind]
}

# The routing assumes the generator's spacings, so each diffusion must land exactly where placed
proc switch::place_devices {cell devices l fingers} {
    set parts ${cell}_devices
    foreach device $devices {
        dict with device {
            mirror::place $parts $name [mirror::generator_parameters $w $l $fingers 1] $diffusion \
                $type $x $y
        }
    }
    load $parts -silent
    select clear
    flatten $cell
    load $cell -silent
    foreach device $devices {
        dict with device {
            select top cell
            select area $diffusion
            lassign [select bbox] x1 y1 x2 y2
            select clear
            set expected [list $x $y [expr {$x + $length}] [expr {$y + $w}]]
            foreach got [list $x1 $y1 $x2 $y2] want $expected {
                if {abs($got - $want) > 0.003} {
                    error "generated $name covers $x1 $y1 $x2 $y2, expected $expected"
                }
            }
        }
    }
}

proc switch::draw {cell parameters} {
    variable clearance
    variable gap
    variable rings

    set end $mirror::end
    set shared $mirror::shared
    set column $mirror::column
    set kind [dict get $parameters kind]
    set l [dict get $parameters l]
    set fingers [dict get $parameters fingers]
    set widths [dict create n [dict get $parameters wn]]
    if {$kind ne "nmos"} {
        dict set widths p [dict get $parameters wp]
    }
    set height [tcl::mathfunc::max {*}[dict values $widths]]
    set narrow [tcl::mathfunc::min {*}[dict values $widths]]
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * $shared}]

    # Diffusions are aligned at the top so that the gate rows line up. The pmos sits to the right.
    set devices {}
    set x 0.0
    dict for {type w} $widths {
        set ring [dict get $rings $type]
        if {$type eq "p"} {
            set x [expr {$x + $clearance + [dict get $rings n] + $gap + 0.31 + $ring + $clearance}]
        }
        lappend devices [dict create type $type name sg13_lv_${type}mos w $w x $x \
            y [draw::snap [expr {$height - $w}]] length $length ring $ring \
            diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]]
        set x [expr {$x + $length}]
    }
    place_devices $cell $devices $l $fingers

    set bottom [expr {-0.60 - $clearance}]
    set top [expr {$height + 0.70 + $clearance}]
    set track [expr {$height - $narrow / 2.0}]
    set drains {}
    set buses [dict create]
    set gates [dict create]
    set frames [dict create]
    foreach device $devices {
        dict with device {
            set left [expr {$x - $clearance}]
            set right [expr {$x + $length + $clearance}]
            dict set frames $type [list $left $bottom $right $top $ring]

            # contact columns, even ones to the bus below and odd ones to the track
            set sources {}
            for {set index 0} {$index <= $fingers} {incr index} {
                set center [expr {$x + $end - $column + $index * ($l + $shared)}]
                if {$index % 2} {
                    lappend drains $center
                } else {
                    lappend sources $center
                }
            }
            foreach center $sources {
                draw::rect metal1 [expr {$center - 0.13}] -0.20 [expr {$center + 0.13}] [expr {$y + 0.10}]
            }

            # source bus, joined to the ring in an inverter
            if {$kind eq "inverter"} {
                draw::rect metal1 $left -0.60 $right -0.20
            } else {
                draw::rect metal1 [expr {[lindex $sources 0] - 0.13}] -0.60 \
                    [expr {[lindex $sources end] + 0.13}] -0.20
            }
            dict set buses $type $sources

            # gate row over the generator's bars
            set first [expr {$x + $end - $column}]
            set last [expr {$first + $fingers * ($l + $shared)}]
            draw::rect metal1 $first [expr {$height + 0.14}] $last [expr {$height + 0.40}]
            dict set gates $type [list $first $last]
        }
    }

    # drains on one metal2 track through both devices
    foreach center $drains {
        draw::rect via1 [expr {$center - 0.10}] [expr {$track - 0.10}] [expr {$center + 0.10}] [expr {$track + 0.10}]
    }
    set x1 [expr {[lindex $drains 0] - 0.15}]
    set x2 [expr {max([lindex $drains end] + 0.15, $x1 + 0.70)}]
    draw::rect metal2 $x1 [expr {$track - 0.13}] $x2 [expr {$track + 0.13}]

    # metal2 bridges over the rings, joining the buses of a gate or the gate rows of an inverter
    if {$kind eq "tgate"} {
        set from [lindex [dict get $buses n] end]
        set to [lindex [dict get $buses p] 0]
        foreach center [list $from $to] {
            draw::rect via1 [expr {$center - 0.10}] -0.50 [expr {$center + 0.10}] -0.30
        }
        draw::rect metal2 [expr {$from - 0.15}] -0.53 [expr {$to + 0.15}] -0.27
    }
    if {$kind eq "inverter"} {
        set from [lindex [dict get $gates n] 1]
        set to [lindex [dict get $gates p] 0]
        set y [expr {$height + 0.27}]
        foreach center [list [expr {$from - 0.15}] [expr {$to + 0.15}]] {
            draw::rect via1 [expr {$center - 0.10}] [expr {$y - 0.10}] [expr {$center + 0.10}] [expr {$y + 0.10}]
        }
        draw::rect metal2 [expr {$from - 0.30}] [expr {$y - 0.13}] [expr {$to + 0.30}] [expr {$y + 0.13}]
    }

    # rings side by side
    dict for {type frame} $frames {
        lassign $frame left bottom right top ring
        draw::guard $type $left $bottom $right $top $ring
    }

    # ports
    set places [dict create]
    set source [lindex [dict get $buses n] 0]
    dict set places a [list metal1 [expr {$source - 0.10}] -0.50 [expr {$source + 0.10}] -0.30]
    set drain [lindex $drains 0]
    foreach name {b out} {
        dict set places $name [list metal2 [expr {$drain - 0.10}] [expr {$track - 0.10}] \
            [expr {$drain + 0.10}] [expr {$track + 0.10}]]
    }
    foreach {type names} {n {g in} p gb} {
        if {![dict exists $gates $type]} continue
        set first [lindex [dict get $gates $type] 0]
        foreach name $names {
            dict set places $name [list metal1 $first [expr {$height + 0.19}] [expr {$first + 0.20}] \
                [expr {$height + 0.35}]]
        }
    }
    foreach {type name} {n VSS p VDD} {
        if {![dict exists $frames $type]} continue
        lassign [dict get $frames $type] left bottom right top ring
        dict set places $name [list metal1 [expr {$left - $ring}] [expr {$bottom - $ring}] $left $bottom]
    }
    set index 1
    foreach name [ports $kind] {
        draw::pin $name {*}[dict get $places $name] $index
        incr index
    }
}

proc switch::netlist {path cell parameters generator} {
    set kind [dict get $parameters kind]
    set l [dict get $parameters l]
    set fingers [dict get $parameters fingers]
    set lines {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        switch -- $kind {
            nmos {
                lappend lines [netlist::mos XN$finger b g a VSS sg13_lv_nmos [dict get $parameters wn] $l]
            }
            tgate {
                lappend lines [netlist::mos XN$finger b g a VSS sg13_lv_nmos [dict get $parameters wn] $l]
                lappend lines [netlist::mos XP$finger b gb a VDD sg13_lv_pmos [dict get $parameters wp] $l]
            }
            inverter {
                lappend lines [netlist::mos XN$finger out in VSS VSS sg13_lv_nmos [dict get $parameters wn] $l]
                lappend lines [netlist::mos XP$finger out in VDD VDD sg13_lv_pmos [dict get $parameters wp] $l]
            }
        }
    }
    netlist::write $path $cell [ports $kind] $lines $generator
}
