# Writes the ring check's .mag cases: tclsh tests/cases/ring_cases.tcl (from the project root)

set here [file dirname [file normalize [info script]]]

proc mag {sections {head ""} {tech ihp-sg13g2}} {
    set lines [list magic "tech $tech"]
    if {$head ne ""} {
        lappend lines $head
    }
    lappend lines "timestamp 1797968892"
    foreach {layer rects} $sections {
        lappend lines "<< $layer >>"
        foreach rect $rects {
            lappend lines "[expr {[llength $rect] == 5 ? "tri" : "rect"}] [join $rect]"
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

# A tap contact in the bottom side of a ring, clear of any gap
proc contact {x1 y1} {
    return [list [expr {$x1 + 2}] [expr {$y1 + 3}] [expr {$x1 + 8}] [expr {$y1 + 7}]]
}

proc nested {{outer_gap ""} {inner_gap ""} {inner 1} {swapped 0}} {
    set outer [frame 0 0 200 200 10 $outer_gap]
    set inside [expr {$inner ? [frame 100 100 180 180 10 $inner_gap] : {}}]
    set taps [expr {$swapped ? [concat $inside $outer] : [concat $outer $inside]}]
    set contacts [expr {$inner ? [list [contact 0 0] [contact 100 100]] : [list [contact 0 0]]}]
    return [mag [list nmos {{20 20 40 40}} nemitter {{130 130 150 150}} ptapdiff $taps ptapdiffcont $contacts]]
}

set nmos {nmos {{40 40 60 60}} ndiff {{30 40 40 60} {60 40 70 60}}}
set pmos {nwell {{-10 -10 110 110}} pmos {{40 40 60 60}}}

# the closed ring as Magic writes a contacted tap, with a contact strip and magscale
set tap [concat {{0 0 100 3} {0 7 100 10}} [lrange [frame 0 0 100 100 10] 1 end]]
dict set files ring_closed.mag [mag [concat $nmos [list ptapdiff $tap ptapdiffcont {{0 3 100 7}} \
    metal1 [frame 0 0 100 100 10]]] "magscale 1 2"]
set pcontact [list ptapdiffcont [list [contact 0 0]]]
set ncontact [list ntapdiffcont [list [contact 0 0]]]
foreach side {left right top bottom} {
    dict set files ring_gap_$side.mag [mag [concat $nmos [list ptapdiff [frame 0 0 100 100 10 $side]] $pcontact]]
}
# gaps in the left and right sides leave two separate pieces
dict set files ring_two_gaps.mag [mag [concat $nmos [list ptapdiff [lsort -unique [concat \
    [lrange [frame 0 0 100 100 10 left] 0 3] [lrange [frame 0 0 100 100 10 right] 3 4]]]] $pcontact]]
dict set files ring_outside.mag [mag [concat [list nmos {{40 40 60 60} {120 40 130 60}} ptapdiff [frame 0 0 100 100 10]] $pcontact]]
dict set files ring_none.mag [mag [concat $nmos [list metal1 [frame 0 0 100 100 10]]]]
dict set files ring_wrong_kind.mag [mag [concat $nmos [list ntapdiff [frame 0 0 100 100 10]] $ncontact]]
dict set files nwell_closed.mag [mag [concat $pmos [list ntapdiff [frame 0 0 100 100 10]] $ncontact]]
dict set files nwell_gap.mag [mag [concat $pmos [list ntapdiff [frame 0 0 100 100 10 top]] $ncontact]]
dict set files nwell_on_ptap.mag [mag [concat $pmos [list ptapdiff [frame 0 0 100 100 10]] $pcontact]]

# diffusion rings that tie nothing, as around the kit's npn13G2
dict set files ring_uncontacted.mag [mag [concat $nmos [list psubdiff [frame 0 0 100 100 10]]]]
dict set files ring_contact_apart.mag [mag [concat $nmos [list ptapdiff [frame 0 0 100 100 10] \
    ptapdiffcont {{150 150 156 156}}]]]

# triangles: a device's counts whole, a tap's never closes a gap
dict set files ring_triangle_device.mag [mag [concat [list nmos {{40 40 60 60} {120 40 130 60 nw}} \
    ptapdiff [frame 0 0 100 100 10]] $pcontact]]
dict set files ring_triangle_gap.mag [mag [concat $nmos [list ptapdiff [concat [frame 0 0 100 100 10 left] \
    {{0 40 10 60 se}}]] $pcontact]]

dict set files nested_closed.mag [nested]
dict set files nested_outer_open.mag [nested left]
dict set files nested_outer_open_swapped.mag [nested left "" 1 1]
dict set files nested_inner_open.mag [nested "" right]
dict set files nested_inner_open_swapped.mag [nested "" right 1 1]
dict set files nested_inner_missing.mag [nested "" "" 0]

# unreadable inputs, each from the closed ring
set good [dict get $files ring_closed.mag]
dict set files ring_garbled.mag [string map {"rect 40 40 60 60" "rect 40 40 sixty 60"} $good]
dict set files ring_cut.mag [string map {"<< end >>\n" ""} $good]
dict set files ring_hierarchy.mag [string map {"<< end >>\n" "use nmos_mirror_a x1\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n"} $good]
dict set files ring_nokit.mag [string map {"tech ihp-sg13g2" "tech nokit"} $good]
dict set files ring_empty_rect.mag [string map {"rect 40 40 60 60" "rect 60 40 40 60"} $good]
dict set files ring_garbled_triangle.mag [string map {"rect 40 40 60 60" "tri 40 40 60 60 up"} $good]
dict set files ring_bare_triangle.mag [string map {"rect 40 40 60 60" "tri 40 40 60 60"} $good]
dict set files ring_empty_triangle.mag [string map {"rect 40 40 60 60" "tri 60 40 40 60 nw"} $good]

dict for {name text} $files {
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}
