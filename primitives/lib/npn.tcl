# npn13G2 pair: kit devices in one row, Metal3 tracks for collectors, bases and emitters, substrate ring

namespace eval npn {
    variable pitch_emitter 1.85
    variable clearance 0.6
    variable ring 0.6
    # tracks on Metal3, measured from the device row
    variable track_width 0.4
    variable track_step 0.7
    variable track_gap 0.5
    # emitter tracks over the device's own Metal2 emitter plate
    variable emitter_tracks {A {0.12 0.62} B {-0.64 -0.14}}
    variable via_pitch 0.48
}

# Device strips relative to the PCell origin, the centre of the first emitter
proc npn::strips {nx} {
    variable pitch_emitter
    set stretch [expr {$pitch_emitter * ($nx - 1)}]
    set collector [expr {$nx > 1 ? {1.02 1.46} : {1.01 1.25}}]
    return [dict create \
        stretch $stretch \
        collector $collector \
        base {-1.26 -1.02} \
        emitter [list -0.925 -0.785 [expr {$stretch + 0.925}] 0.77]]
}

# The kit's device, kept as written by KLayout so that Magic copies it into the GDS untouched
proc npn::read_device {gds name} {
    gds readonly true
    gds rescale false
    gds read $gds
    load $name -silent
    select top cell
    set bbox [box values]
    return $bbox
}

proc npn::via {layer x y} {
    draw::rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc npn::draw {cell parameters gds} {
    variable pitch_emitter
    variable clearance
    variable ring
    variable track_width
    variable track_step
    variable track_gap
    variable emitter_tracks
    variable via_pitch

    set nx [dict get $parameters nx]
    set arrangement [split [dict get $parameters arrangement] ""]
    set device ${cell}_q
    lassign [read_device $gds $device] llx lly urx ury
    set strips [strips $nx]
    set stretch [dict get $strips stretch]
    set width [expr {$urx - $llx}]

    # devices side by side, origins on y = 0
    load $cell -silent
    set origins {}
    set index 0
    foreach side $arrangement {
        set x [draw::snap [expr {$index * $width}]]
        box $x $lly $x $lly
        getcell $device
        lappend origins $side [expr {$x - $llx}]
        incr index
    }
    set row_right [expr {[llength $arrangement] * $width}]
    set middle [draw::snap [expr {$row_right / 2.0}]]

    # tracks: A nearer the row than B
    set top(A) [expr {$ury + $track_gap + $track_width / 2.0}]
    set top(B) [expr {$top(A) + $track_step}]
    set bottom(A) [expr {$lly - $track_gap - $track_width / 2.0}]
    set bottom(B) [expr {$bottom(A) - $track_step}]
    set half [expr {$track_width / 2.0}]
    foreach side {A B} {
        foreach y [list $top($side) $bottom($side)] {
            draw::rect metal3 0 [expr {$y - $half}] $row_right [expr {$y + $half}]
        }
        lassign [dict get $emitter_tracks $side] y1 y2
        draw::rect metal3 0 $y1 $row_right $y2
    }

    # collector and base stubs at every emitter, emitter vias along the plate
    lassign [dict get $strips collector] c1 c2
    lassign [dict get $strips base] b1 b2
    lassign [dict get $strips emitter] e1 - e2 -
    foreach {side origin} $origins {
        for {set emitter 0} {$emitter < $nx} {incr emitter} {
            set x [expr {$origin + $emitter * $pitch_emitter}]
            set yc [expr {($c1 + $c2) / 2.0}]
            via via1 $x $yc
            draw::rect metal2 [expr {$x - 0.15}] [expr {$yc - 0.12}] [expr {$x + 0.15}] [expr {$top($side) + 0.15}]
            via via2 $x $top($side)
            set yb [expr {($b1 + $b2) / 2.0}]
            via via1 $x $yb
            draw::rect metal2 [expr {$x - 0.15}] [expr {$bottom($side) - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.12}]
            via via2 $x $bottom($side)
        }
        lassign [dict get $emitter_tracks $side] y1 y2
        set ye [expr {($y1 + $y2) / 2.0}]
        set count [expr {int(floor(($e2 - $e1 - 0.3) / $via_pitch)) + 1}]
        set start [expr {$origin + ($e1 + $e2) / 2.0 - ($count - 1) * $via_pitch / 2.0}]
        for {set via 0} {$via < $count} {incr via} {
            via via2 [expr {$start + $via * $via_pitch}] $ye
        }
    }

    # ring
    set left [expr {-$clearance}]
    set right [expr {$row_right + $clearance}]
    set low [expr {$bottom(B) - $half - $clearance}]
    set high [expr {$top(B) + $half + $clearance}]
    draw::guard n $left $low $right $high $ring

    # ports in the middle of the row
    set index 1
    foreach {name y} [list ca $top(A) ba $bottom(A) \
            ea [expr {[::tcl::mathop::+ {*}[dict get $emitter_tracks A]] / 2.0}] \
            cb $top(B) bb $bottom(B) \
            eb [expr {[::tcl::mathop::+ {*}[dict get $emitter_tracks B]] / 2.0}]] {
        draw::pin $name metal3 [expr {$middle - 0.10}] [expr {$y - 0.10}] [expr {$middle + 0.10}] [expr {$y + 0.10}] $index
        incr index
    }
    draw::pin sub metal1 [expr {$left - $ring}] [expr {$low - $ring}] $left $low $index
    return $arrangement
}

proc npn::netlist {path cell parameters arrangement generator} {
    set nx [dict get $parameters nx]
    set lines {}
    set count [dict create A 0 B 0]
    foreach side $arrangement {
        dict incr count $side
        set pins [expr {$side eq "A" ? "ca ba ea" : "cb bb eb"}]
        lappend lines "XQ$side[dict get $count $side] $pins sub npn13G2 Nx=$nx le=0.9u we=0.07u"
    }
    netlist::write $path $cell {ca ba ea cb bb eb sub} $lines $generator
}

# The GDS keeps the kit's device as a subcell. The .mag is flattened, because the ring check reads one flat cell.
proc npn::write {cell folder} {
    set errors [draw::drc_count]
    if {$errors > 0} {
        error "$cell has $errors Magic DRC errors; nothing written"
    }
    set here [pwd]
    cd $folder
    gds write $cell
    flatten ${cell}_flat
    load ${cell}_flat -silent
    save ${cell}_flat
    file rename -force ${cell}_flat.mag $cell.mag
    cd $here
}
