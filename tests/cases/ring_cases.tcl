# Writes the ring check's .mag cases: tclsh tests/cases/ring_cases.tcl (from the project root)

set here [file dirname [file normalize [info script]]]

# Coordinates are multiplied by grow, so that one unit of the sketches below is 0.04 um and a
# contact strip of 4 units holds a 0.16 um cut
proc mag {sections {head ""} {grow 4} {tech ihp-sg13g2}} {
    set lines [list magic "tech $tech"]
    if {$head ne ""} {
        lappend lines $head
    }
    lappend lines "timestamp 1797968892"
    foreach {layer rects} $sections {
        lappend lines "<< $layer >>"
        foreach rect $rects {
            set corners {}
            foreach value [lrange $rect 0 3] {
                lappend corners [expr {$value * $grow}]
            }
            lappend lines "[expr {[llength $rect] == 5 ? "tri" : "rect"}] [join [concat $corners [lrange $rect 4 end]]]"
        }
    }
    lappend lines "<< labels >>" "rlabel metal1 0 0 10 10 0 VSS" "port 1 nsew"
    lappend lines "<< properties >>" "string GENERATOR tests/cases/ring_cases.tcl"
    lappend lines "<< end >>"
    return "[join $lines \n]\n"
}

# Four sides of a ring; a gap of one unit splits the named side in the middle
proc frame {x1 y1 x2 y2 width {gap ""}} {
    set sides [dict create \
        bottom [list [list $x1 $y1 $x2 [expr {$y1 + $width}]]] \
        top [list [list $x1 [expr {$y2 - $width}] $x2 $y2]] \
        left [list [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]]] \
        right [list [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]]]
    if {$gap ne ""} {
        lassign [lindex [dict get $sides $gap] 0] a b c d
        if {$gap in {bottom top}} {
            set middle [expr {($a + $c) / 2}]
            dict set sides $gap [list [list $a $b $middle $d] [list [expr {$middle + 1}] $b $c $d]]
        } else {
            set middle [expr {($b + $d) / 2}]
            dict set sides $gap [list [list $a $b $c $middle] [list $a [expr {$middle + 1}] $c $d]]
        }
    }
    return [concat {*}[dict values $sides]]
}

# The contact strip along the middle of a ring 10 units wide, with the same gap as its tap
proc strip {x1 y1 x2 y2 {gap ""}} {
    return [frame [expr {$x1 + 3}] [expr {$y1 + 3}] [expr {$x2 - 3}] [expr {$y2 - 3}] 4 $gap]
}

proc nested {{outer_gap ""} {inner_gap ""} {inner 1} {swapped 0}} {
    set outer [frame 0 0 200 200 10 $outer_gap]
    set inside [expr {$inner ? [frame 100 100 180 180 10 $inner_gap] : {}}]
    set taps [expr {$swapped ? [concat $inside $outer] : [concat $outer $inside]}]
    set contacts [strip 0 0 200 200 $outer_gap]
    if {$inner} {
        lappend contacts {*}[strip 100 100 180 180 $inner_gap]
    }
    return [mag [list nmos {{20 20 40 40}} nemitter {{130 130 150 150}} ptapdiff $taps ptapdiffcont $contacts]]
}

set nmos {nmos {{40 40 60 60}} ndiff {{30 40 40 60} {60 40 70 60}}}
set pmos {nwell {{-10 -10 110 110}} pmos {{40 40 60 60}}}

# the closed ring as Magic writes a contacted tap: the tap split around one strip, and magscale
set tap [concat {{0 0 100 3} {0 7 100 10}} [lrange [frame 0 0 100 100 10] 1 end]]
set cuts [concat {{0 3 100 7}} [lrange [strip 0 0 100 100] 1 end]]
dict set files ring_closed.mag [mag [concat $nmos [list ptapdiff $tap ptapdiffcont $cuts \
    metal1 [frame 0 0 100 100 10]]] "magscale 1 2" 8]
set pcontact [list ptapdiffcont [strip 0 0 100 100]]
set ncontact [list ntapdiffcont [strip 0 0 100 100]]
foreach side {left right top bottom} {
    dict set files ring_gap_$side.mag [mag [concat $nmos [list ptapdiff [frame 0 0 100 100 10 $side] \
        ptapdiffcont [strip 0 0 100 100 $side]]]]
}
# gaps in the left and right sides leave two separate pieces
proc halves {x1 y1 x2 y2 width} {
    return [lsort -unique [concat [lrange [frame $x1 $y1 $x2 $y2 $width left] 0 3] \
        [lrange [frame $x1 $y1 $x2 $y2 $width right] 3 4]]]
}
dict set files ring_two_gaps.mag [mag [concat $nmos [list ptapdiff [halves 0 0 100 100 10] \
    ptapdiffcont [halves 3 3 97 97 4]]]]
dict set files ring_outside.mag [mag [concat [list nmos {{40 40 60 60} {120 40 130 60}} ptapdiff [frame 0 0 100 100 10]] $pcontact]]
dict set files ring_none.mag [mag [concat $nmos [list metal1 [frame 0 0 100 100 10]]]]
dict set files ring_wrong_kind.mag [mag [concat $nmos [list ntapdiff [frame 0 0 100 100 10]] $ncontact]]
dict set files nwell_closed.mag [mag [concat $pmos [list ntapdiff [frame 0 0 100 100 10]] $ncontact]]
dict set files nwell_gap.mag [mag [concat $pmos [list ntapdiff [frame 0 0 100 100 10 top] \
    ntapdiffcont [strip 0 0 100 100 top]]]]
dict set files nwell_on_ptap.mag [mag [concat $pmos [list ptapdiff [frame 0 0 100 100 10]] $pcontact]]

# diffusion rings that tie nothing, as around the kit's npn13G2
dict set files ring_uncontacted.mag [mag [concat $nmos [list psubdiff [frame 0 0 100 100 10]]]]
dict set files ring_contact_apart.mag [mag [concat $nmos [list ptapdiff [frame 0 0 100 100 10] \
    ptapdiffcont {{150 150 156 156}}]]]

# triangles: a device's counts whole, a tap's never closes a gap
dict set files ring_triangle_device.mag [mag [concat [list nmos {{40 40 60 60} {120 40 130 60 nw}} \
    ptapdiff [frame 0 0 100 100 10]] $pcontact]]
dict set files ring_triangle_gap.mag [mag [concat $nmos [list ptapdiff [concat [frame 0 0 100 100 10 left] \
    {{0 40 10 60 se}}] ptapdiffcont [strip 0 0 100 100 left]]]]

dict set files nested_closed.mag [nested]
dict set files nested_outer_open.mag [nested left]
dict set files nested_outer_open_swapped.mag [nested left "" 1 1]
dict set files nested_inner_open.mag [nested "" right]
dict set files nested_inner_open_swapped.mag [nested "" right 1 1]
dict set files nested_inner_missing.mag [nested "" "" 0]

# unreadable inputs, each from the closed ring
set good [dict get $files ring_closed.mag]
dict set files ring_garbled.mag [string map {"rect 320 320 480 480" "rect 320 320 sixty 480"} $good]
dict set files ring_cut.mag [string map {"<< end >>\n" ""} $good]
dict set files ring_hierarchy.mag [string map {"<< end >>\n" "use nmos_mirror_a x1\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n"} $good]
dict set files ring_nokit.mag [string map {"tech ihp-sg13g2" "tech nokit"} $good]
dict set files ring_empty_rect.mag [string map {"rect 320 320 480 480" "rect 480 320 320 480"} $good]
dict set files ring_garbled_triangle.mag [string map {"rect 320 320 480 480" "tri 320 320 480 480 up"} $good]
dict set files ring_bare_triangle.mag [string map {"rect 320 320 480 480" "tri 320 320 480 480"} $good]
dict set files ring_empty_triangle.mag [string map {"rect 320 320 480 480" "tri 480 320 320 480 nw"} $good]

# Contacts at the kit's own scale (magscale 1 2, 5 nm a unit): a ring 0.6 um wide around 2 um, its
# tap in two bands either side of a 0.16 um strip. Each case redraws the right side of the strip,
# whose column runs from x 444 to 476, and fills what it leaves out with tap.
proc contacted {right {device 1} {top {-76 444 476 476}} {bottom {{-76 -76 476 -44}}}} {
    set column {444 -44 476 444}
    set tap [concat [frame -120 -120 520 520 44] [frame -44 -44 444 444 44] [list $column {444 444 476 476}]]
    set cuts [concat $bottom [list $top {-76 -44 -44 444}] $right]
    set layers [expr {$device ? {nmos {{150 150 250 250}}} : {}}]
    return [mag [concat $layers [list ptapdiff $tap ptapdiffcont $cuts]] "magscale 1 2" 1]
}
set whole {{444 -44 476 444}}
dict set files contact_closed.mag [contacted $whole]
# the corner cuts of the top and bottom strips alone, as the library drew a ring 1.155 um wide
dict set files contact_side_none.mag [contacted {}]
dict set files contact_side_corner.mag [contacted {} 1 {-76 444 444 476}]
dict set files contact_side_narrow.mag [contacted {{445 -44 476 444}}]
# a gap of exactly the pitch, 0.34 um, and one step more
dict set files contact_gap_pitch.mag [contacted {{444 -44 476 166} {444 234 476 444}}]
dict set files contact_gap_past.mag [contacted {{444 -44 476 166} {444 235 476 444}}]
# strips stored in pieces narrower than a cut, side by side and one above the other
dict set files contact_split.mag [contacted {{444 -44 460 444} {460 -44 476 444}} 1 {-76 444 476 476} \
    {{-76 -76 476 -60} {-76 -60 476 -44}}]
dict set files contact_split_apart.mag [contacted {{444 -44 460 444}}]

# stand-alone rings, whose list names their own inner area
dict set files hole_closed.mag [contacted $whole 0]
dict set files hole_contact_gap.mag [contacted {} 0]
dict set files hole_open.mag [mag [list ptapdiff [frame 0 0 100 100 10 right] ptapdiffcont [strip 0 0 100 100 right]]]

dict for {name text} $files {
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}
