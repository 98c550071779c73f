# Guard-ring check on a flat .mag: tclsh checks/ringcheck.tcl MAG RINGS SET

namespace eval ringcheck {
    variable taps {
        substrate {ptapdiff ptapdiffcont psubdiff psubdiffcont}
        nwell {ntapdiff ntapdiffcont nsubdiff nsubdiffcont}
    }
    variable devices {
        nmos pmos hvnmos hvpmos varactor pvaractor nemitter nemitterc hvnemitter hvnemitterc
        npolyres ppolyres xpolyres mimcap pdiode ndiode schottky
    }
    # ihp-sg13g2 draws at 0.01 um a unit, halved by each magscale 1 2
    variable micron 0.01
    # a contact area narrower than one cut gets no cut; Magic cuts the strip at a 0.34 um pitch
    variable cut 0.16
    variable pitch 0.34
}

proc ringcheck::fail {message} {
    return -code error -errorcode RINGCHECK $message
}

# Layer name to its rectangles, from a flat .mag
proc ringcheck::read_mag {path} {
    variable micron
    if {![file readable $path]} {
        fail "no layout at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set layers [dict create]
    set triangles [dict create]
    set section ""
    set scale $micron
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            fail "$path:$number: text after << end >>"
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                fail "$path:1: not a .mag file"
            }
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        if {[regexp {^tech (\S+)$} $line -> tech]} {
            if {$tech ne "ihp-sg13g2"} {
                fail "$path:$number: technology $tech, not ihp-sg13g2"
            }
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$numerator == 0 || $denominator == 0} {
                fail "$path:$number: magscale $numerator $denominator"
            }
            set scale [expr {$micron * $numerator / double($denominator)}]
            continue
        }
        if {[regexp {^timestamp \d+$} $line]} continue
        if {[regexp {^use } $line]} {
            fail "$path:$number: a subcell is used; the check reads a flattened layout"
        }
        if {[regexp {^(rect|tri) (-?\d+) (-?\d+) (-?\d+) (-?\d+)( [ns][ew])?$} $line -> shape x1 y1 x2 y2 direction]} {
            if {($shape eq "tri") != ($direction ne "")} {
                fail "$path:$number: unreadable line: $line"
            }
            set what [expr {$shape eq "rect" ? "rectangle" : "triangle"}]
            if {$section eq "" || $section in {labels properties}} {
                fail "$path:$number: a $what outside a layer section"
            }
            if {$x1 >= $x2 || $y1 >= $y2} {
                fail "$path:$number: empty $what $x1 $y1 $x2 $y2"
            }
            dict lappend [expr {$shape eq "rect" ? "layers" : "triangles"}] $section [list $x1 $y1 $x2 $y2]
            continue
        }
        if {$section eq "labels" && [regexp {^(rlabel|flabel|port) } $line]} continue
        if {$section eq "properties" && [regexp {^string } $line]} continue
        fail "$path:$number: unreadable line: $line"
    }
    if {!$ended} {
        fail "$path: no << end >> line, the file is cut"
    }
    return [list $layers $scale $triangles]
}

# Ring list lines: SET RING TAPS DEVICE_LAYER ..., or SET RING TAPS hole for a ring that encloses
# only its own inner area
proc ringcheck::read_rings {path set} {
    variable taps
    variable devices
    if {![file readable $path]} {
        fail "no ring list at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rings {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count < 4} {
            fail "$path:$number: unreadable ring line: $line"
        }
        lassign $line name ring kind
        if {![dict exists $taps $kind]} {
            fail "$path:$number: unknown ring kind $kind (substrate or nwell)"
        }
        set enclosed [lrange $line 3 end]
        if {$enclosed eq "hole"} {
            set enclosed {}
        }
        foreach layer $enclosed {
            if {$layer ni $devices} {
                fail "$path:$number: $layer is not a device layer"
            }
        }
        if {$name eq $set} {
            lappend rings [list $ring $kind $enclosed]
        }
    }
    if {[llength $rings] == 0} {
        fail "no ring listed for set $set in $path"
    }
    return $rings
}

proc ringcheck::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Rectangles that overlap or share an edge of some length
proc ringcheck::joined {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($x >= 0 && $y > 0) || ($x > 0 && $y >= 0)}]
}

proc ringcheck::bbox {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $box x1 y1 x2 y2
        lassign $rect rx1 ry1 rx2 ry2
        set box [list [expr {min($x1, $rx1)}] [expr {min($y1, $ry1)}] \
            [expr {max($x2, $rx2)}] [expr {max($y2, $ry2)}]]
    }
    return $box
}

# Connected pieces of tap, each a list of rectangles
proc ringcheck::pieces {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[joined [lindex $rects $i] [lindex $rects $j]]} {
                set a [root $parent $i]
                set b [root $parent $j]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root $parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc ringcheck::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# The ring of an entry is the largest piece of its tap that holds one of its devices in its
# bounding box and no other device. A piece around foreign devices is another ring (an outer
# one, say), so an inner ring can't hide behind it.
proc ringcheck::choose {pieces enclosed others} {
    set best {}
    set best_area -1
    foreach piece $pieces {
        set box [bbox $piece]
        set holds [expr {[llength $enclosed] == 0}]
        foreach rect $enclosed {
            if {[overlap $box $rect]} {
                set holds 1
                break
            }
        }
        if {!$holds} continue
        set foreign 0
        foreach rect $others {
            if {[overlap $box $rect]} {
                set foreign 1
                break
            }
        }
        if {$foreign} continue
        lassign $box x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$area > $best_area} {
            set best $piece
            set best_area $area
        }
    }
    return $best
}

# Flood from outside on a grid of the walls' and targets' own edges: the grid, its walls and the
# cells reached
proc ringcheck::spread {walls targets} {
    lassign [bbox [concat $walls $targets]] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}]]
    foreach rect [concat $walls $targets] {
        lassign $rect rx1 ry1 rx2 ry2
        lappend xs $rx1 $rx2
        lappend ys $ry1 $ry2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set yindex [dict create]
    set i 0
    foreach x $xs { dict set xindex $x $i; incr i }
    set i 0
    foreach y $ys { dict set yindex $y $i; incr i }

    set wall [dict create]
    foreach rect $walls {
        lassign $rect rx1 ry1 rx2 ry2
        for {set i [dict get $xindex $rx1]} {$i < [dict get $xindex $rx2]} {incr i} {
            for {set j [dict get $yindex $ry1]} {$j < [dict get $yindex $ry2]} {incr j} {
                dict set wall $i,$j 1
            }
        }
    }

    # border cells of the grid lie outside every wall
    set queue {}
    set seen [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        foreach j [list 0 [expr {$rows - 1}]] {
            if {![dict exists $seen $i,$j]} {
                dict set seen $i,$j 1
                lappend queue $i $j
            }
        }
    }
    for {set j 0} {$j < $rows} {incr j} {
        foreach i [list 0 [expr {$columns - 1}]] {
            if {![dict exists $seen $i,$j]} {
                dict set seen $i,$j 1
                lappend queue $i $j
            }
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {[dict exists $seen $ni,$nj] || [dict exists $wall $ni,$nj]} continue
            dict set seen $ni,$nj 1
            lappend queue $ni $nj
        }
    }
    return [list $xs $ys $xindex $yindex $wall $seen]
}

# The first target reached from outside, or ""
proc ringcheck::flood {walls targets} {
    lassign [spread $walls $targets] xs ys xindex yindex wall seen
    foreach rect $targets {
        lassign $rect rx1 ry1 rx2 ry2
        for {set i [dict get $xindex $rx1]} {$i < [dict get $xindex $rx2]} {incr i} {
            for {set j [dict get $yindex $ry1]} {$j < [dict get $yindex $ry2]} {incr j} {
                if {[dict exists $seen $i,$j]} {
                    return $rect
                }
            }
        }
    }
    return ""
}

# Cells that the walls close off from outside, as rectangles
proc ringcheck::holes {walls} {
    lassign [spread $walls {}] xs ys xindex yindex wall seen
    set found {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[dict exists $seen $i,$j] || [dict exists $wall $i,$j]} continue
            lappend found [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        }
    }
    return $found
}

# Contact areas joined along whole shared edges, as Magic may store one strip in several rectangles
proc ringcheck::merge {rects} {
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $rects]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count && !$merged} {incr j} {
                lassign [lindex $rects $i] ax1 ay1 ax2 ay2
                lassign [lindex $rects $j] bx1 by1 bx2 by2
                if {($ax1 == $bx1 && $ax2 == $bx2 && ($ay2 == $by1 || $by2 == $ay1))
                        || ($ay1 == $by1 && $ay2 == $by2 && ($ax2 == $bx1 || $bx2 == $ax1))} {
                    set joined [bbox [list [lindex $rects $i] [lindex $rects $j]]]
                    set rects [lreplace [lreplace $rects $j $j] $i $i $joined]
                    set merged 1
                }
            }
        }
    }
    return $rects
}

# Contacts that hold a cut, each grown by half the pitch: a stretch of tap without a contact over
# the pitch leaves a way through them
proc ringcheck::contact_walls {contacts scale} {
    variable cut
    variable pitch
    set size [expr {$cut / $scale - 1e-6}]
    set reach [expr {int(floor($pitch / 2.0 / $scale + 1e-6))}]
    set walls {}
    foreach rect [merge $contacts] {
        lassign $rect x1 y1 x2 y2
        if {$x2 - $x1 < $size || $y2 - $y1 < $size} continue
        lappend walls [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
    }
    return $walls
}

# One verdict line a ring: closed, ring open, ring contact gap or ring missing
proc ringcheck::check {mag rings set} {
    variable taps
    variable devices
    variable pitch
    lassign [read_mag $mag] layers scale triangles
    set entries [read_rings $rings $set]
    set cell [file rootname [file tail $mag]]
    set verdicts {}
    foreach entry $entries {
        lassign $entry ring kind enclosed_layers
        set enclosed {}
        set others {}
        # a device's triangle counts as its whole box, a tap's never as a wall
        foreach layer $devices {
            set shapes {}
            foreach source [list $layers $triangles] {
                if {[dict exists $source $layer]} {
                    lappend shapes {*}[dict get $source $layer]
                }
            }
            if {$layer in $enclosed_layers} {
                lappend enclosed {*}$shapes
            } else {
                lappend others {*}$shapes
            }
        }
        if {[llength $enclosed_layers]} {
            set what "the [join $enclosed_layers /] devices alone"
            set noun "a device"
        } else {
            set what "its own inner area"
            set noun "the inner area"
        }
        if {[llength $enclosed_layers] && [llength $enclosed] == 0} {
            fail "$cell $ring: no [join $enclosed_layers /] device in the layout to enclose"
        }
        set tap {}
        set contacts [dict create]
        foreach layer [dict get $taps $kind] {
            if {[dict exists $layers $layer]} {
                lappend tap {*}[dict get $layers $layer]
                if {[string match *cont $layer]} {
                    foreach rect [dict get $layers $layer] {
                        dict set contacts $rect 1
                    }
                }
            }
        }

        # an uncontacted diffusion ring (the kit's npn13G2 has one) ties nothing
        set tied {}
        foreach piece [pieces $tap] {
            foreach rect $piece {
                if {[dict exists $contacts $rect]} {
                    lappend tied $piece
                    break
                }
            }
        }
        set walls [choose $tied $enclosed $others]
        if {[llength $walls] == 0} {
            lappend verdicts "ringcheck $cell $ring: ring missing (no $kind tap ring around $what)"
            continue
        }
        if {[llength $enclosed_layers] == 0} {
            set enclosed [holes $walls]
            if {[llength $enclosed] == 0} {
                lappend verdicts "ringcheck $cell $ring: ring open (the tap closes off no inner area)"
                continue
            }
        }
        set reached [flood $walls $enclosed]
        if {$reached ne ""} {
            lappend verdicts "ringcheck $cell $ring: ring open ([place $noun $reached $scale] is reached from outside)"
            continue
        }

        set cuts {}
        foreach rect $walls {
            if {[dict exists $contacts $rect]} {
                lappend cuts $rect
            }
        }
        set reached [flood [contact_walls $cuts $scale] $enclosed]
        if {$reached ne ""} {
            lappend verdicts "ringcheck $cell $ring: ring contact gap (the tap runs over $pitch um without a contact, and [place $noun $reached $scale] is reached past the contacts)"
            continue
        }
        lappend verdicts "ringcheck $cell $ring: closed"
    }
    return $verdicts
}

proc ringcheck::place {noun rect scale} {
    lassign $rect x1 y1
    return [format "%s at %.3f %.3f um" $noun [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts "usage: tclsh checks/ringcheck.tcl MAG RINGS SET"
        exit 1
    }
    lassign $argv mag rings set
    if {[catch {ringcheck::check $mag $rings $set} verdicts]} {
        puts "ringcheck [file rootname [file tail $mag]]: FAIL $verdicts"
        exit 1
    }
    set status 0
    foreach line $verdicts {
        puts $line
        if {![string match "*: closed" $line]} {
            set status 1
        }
    }
    exit $status
}
