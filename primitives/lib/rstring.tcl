# Tapped rppd string: straight segments side by side, joined in series by Metal1 links

namespace eval rstring {
    # generator geometry: poly space between segments, contact centre beyond the body
    variable space 0.48
    variable head 0.28
    # poly to the ring's taps, and the ring's width
    variable clearance 0.8
    variable ring 0.6
}

# Ports in the order of the subcircuit
proc rstring::ports {parameters} {
    set ports a
    set count [llength [dict get $parameters taps]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend ports t$index
    }
    return [concat $ports b sub]
}

# Net of each joint from a (0) to b (segments): ends, taps and inner nets
proc rstring::joints {parameters} {
    set segments [dict get $parameters segments]
    set nets [list a]
    for {set joint 1} {$joint < $segments} {incr joint} {
        set index [lsearch -exact [dict get $parameters taps] $joint]
        lappend nets [expr {$index < 0 ? "n$joint" : "t[expr {$index + 1}]"}]
    }
    lappend nets b
    return $nets
}

# Joint J sits at the top of the row when odd, so a is at the bottom of the first segment
proc rstring::top {joint} {
    return [expr {$joint % 2}]
}

proc rstring::generator_parameters {w l count} {
    return [list w $w l $l m 1 nx $count snake 0 guard 0 bar 0 vias 0 doports 0]
}

proc rstring::draw {cell parameters} {
    variable space
    variable head
    variable clearance
    variable ring

    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set segments [dict get $parameters segments]
    set count [expr {$segments + 2}]
    set pitch [expr {$w + $space}]

    # whole row, a dummy at each end, from one generator call
    set parts ${cell}_segments
    load $parts -silent
    box 0 0 0 0
    magic::gencell sg13g2::rppd row {*}[generator_parameters $w $l $count]
    load $parts -silent
    select clear
    flatten $cell
    load $cell -silent

    # The links assume the generator's pitch, so the bodies must cover exactly the row
    select top cell
    select area ppolyres
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set width [expr {$count * $w + ($count - 1) * $space}]
    if {abs($x2 - $x1 - $width) > 0.003 || abs($y2 - $y1 - $l) > 0.003} {
        error "generated segments cover $x1 $y1 $x2 $y2, expected a row $width wide and $l long"
    }
    set centers {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centers [expr {$x1 + $w / 2.0 + $index * $pitch}]
    }
    set contacts [dict create 0 [expr {$y1 - $head}] 1 [expr {$y2 + $head}]]

    # ring frame, clear of the heads by enough for EXTBlock to pSD (EXTB.c)
    set left [expr {$x1 - $clearance}]
    set right [expr {$x2 + $clearance}]
    set bottom [expr {[dict get $contacts 0] - 0.15 - $clearance}]
    set upper [expr {[dict get $contacts 1] + 0.15 + $clearance}]

    # links between neighbouring segments, alternately at top and bottom
    set labels [dict create]
    set nets [joints $parameters]
    for {set joint 1} {$joint < $segments} {incr joint} {
        set y [dict get $contacts [top $joint]]
        set from [lindex $centers $joint]
        set to [lindex $centers [expr {$joint + 1}]]
        draw::rect metal1 [expr {$from - $w / 2.0}] [expr {$y - 0.13}] [expr {$to + $w / 2.0}] [expr {$y + 0.13}]
        set middle [expr {($from + $to) / 2.0}]
        dict set labels [lindex $nets $joint] [list metal1 [expr {$middle - 0.1}] [expr {$y - 0.1}] \
            [expr {$middle + 0.1}] [expr {$y + 0.1}]]
    }

    # free ends: a below the first segment, b at the last one's far end
    set ends [list a [lindex $centers 1] 0 b [lindex $centers $segments] [expr {1 - [top [expr {$segments - 1}]]}]]
    foreach {name center side} $ends {
        set y [dict get $contacts $side]
        draw::rect metal1 [expr {$center - $w / 2.0}] [expr {$y - 0.13}] [expr {$center + $w / 2.0}] [expr {$y + 0.13}]
        dict set labels $name [list metal1 [expr {$center - 0.1}] [expr {$y - 0.1}] \
            [expr {$center + 0.1}] [expr {$y + 0.1}]]
    }

    # dummies tied to the ring at both heads
    foreach side {0 1} {
        set y [dict get $contacts $side]
        set center [lindex $centers 0]
        draw::rect metal1 $left [expr {$y - 0.13}] [expr {$center + $w / 2.0}] [expr {$y + 0.13}]
        set center [lindex $centers end]
        draw::rect metal1 [expr {$center - $w / 2.0}] [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    }

    draw::sub_ring $left $bottom $right $upper $ring
    dict set labels sub [list metal1 [expr {$left - $ring}] [expr {$bottom - $ring}] $left $bottom]

    set index 1
    foreach name [ports $parameters] {
        draw::pin $name {*}[dict get $labels $name] $index
        incr index
    }
}

# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS decks need, so KLayout
# adds it to the written GDS
proc rstring::add_extblock {gds cell root} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on the PATH"
    }
    set script [file join $root primitives lib extblock.py]
    if {[catch {exec klayout -zz -rd gds=$gds -rd cell=$cell -r $script < /dev/null 2>@1} message]} {
        error "KLayout could not add EXTBlock to $gds: $message"
    }
    if {![regexp {extblock: (\d+) resistors} $message -> found] || $found == 0} {
        error "KLayout found no rppd body in $gds: $message"
    }
    return $found
}

proc rstring::netlist {path cell parameters generator} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set segments [dict get $parameters segments]
    set nets [joints $parameters]
    set lines {}
    for {set segment 1} {$segment <= $segments} {incr segment} {
        lappend lines "XR$segment [lindex $nets [expr {$segment - 1}]] [lindex $nets $segment] sub rppd w=${w}u l=${l}u"
    }
    foreach dummy {1 2} {
        lappend lines "XD$dummy sub sub sub rppd w=${w}u l=${l}u"
    }
    netlist::write $path $cell [ports $parameters] $lines $generator
}
