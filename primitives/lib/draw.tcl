# Drawing procedures for the generators, run inside Magic (units of microns)

namespace eval draw {}

# Snap to the 5 nm grid, since sums of decimals drift below an enclosure
proc draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc draw::frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc draw::pin {name layer x1 y1 x2 y2 index} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make $index
}

# Tap rings: the contact strip runs along the middle of the tap, its inset rounded down to the grid.
# A half-step inset rounded on each side apart drew one side's strip 5 nm narrower than a cut.
proc draw::ring_frames {x1 y1 x2 y2 width} {
    lassign [list [snap $x1] [snap $y1] [snap $x2] [snap $y2] [snap $width]] x1 y1 x2 y2 width
    set inset [expr {floor(($width - 0.16) * 100.0 + 1e-6) / 200.0}]
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set strip [list [expr {$x1 - $width + $inset}] [expr {$y1 - $width + $inset}] \
        [expr {$x2 + $width - $inset}] [expr {$y2 + $width - $inset}]]
    return [list $outer $strip $width]
}

proc draw::sub_ring {x1 y1 x2 y2 width} {
    lassign [ring_frames $x1 $y1 $x2 $y2 $width] outer strip width
    frame ptap {*}$outer $width
    frame ptapc {*}$strip 0.16
    frame metal1 {*}$outer $width
}

proc draw::nwell_ring {x1 y1 x2 y2 width} {
    lassign [ring_frames $x1 $y1 $x2 $y2 $width] outer strip width
    set well 0.31
    lassign $outer left bottom right top
    rect nwell [expr {$left - $well}] [expr {$bottom - $well}] [expr {$right + $well}] [expr {$top + $well}]
    frame ntap {*}$outer $width
    frame ntapc {*}$strip 0.16
    frame metal1 {*}$outer $width
}

# Ring around a device area, an n-well under it for p devices
proc draw::guard {type x1 y1 x2 y2 width} {
    if {$type eq "n"} {
        sub_ring $x1 $y1 $x2 $y2 $width
    } else {
        rect nwell $x1 $y1 $x2 $y2
        nwell_ring $x1 $y1 $x2 $y2 $width
    }
}

# Magic DRC must be clean before anything is written
proc draw::drc_count {} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts stderr "magic drc: $why ([llength $boxes]) at [lindex $boxes 0]"
        incr count [llength $boxes]
    }
    return $count
}

proc draw::write {cell folder} {
    set errors [drc_count]
    if {$errors > 0} {
        error "$cell has $errors Magic DRC errors; nothing written"
    }
    # a path in save renames the cell, so write from inside the folder
    set here [pwd]
    cd $folder
    save $cell
    gds write $cell
    cd $here
}
