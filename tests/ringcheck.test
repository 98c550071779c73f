package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root checks ringcheck.tcl]

# the command as make runs it: exit status and output
proc ringcheck {mag rings {set x}} {
    set status [catch {exec [info nameofexecutable] $::script \
        [file join $::cases $mag] [file join $::cases $rings] $set 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc says {mag rings pattern {set x}} {
    lassign [ringcheck $mag $rings $set] status output
    return [list $status [regexp -- $pattern $output]]
}

# closed rings
test closed-substrate "a closed substrate ring with a contact strip passes" -body {
    ringcheck ring_closed.mag ring.rings
} -result {0 {ringcheck ring_closed guard: closed}}

test closed-nwell "a closed n-well ring passes" -body {
    ringcheck nwell_closed.mag nwell.rings
} -result {0 {ringcheck nwell_closed guard: closed}}

test closed-nested "an inner ring inside an outer ring, both closed" -body {
    ringcheck nested_closed.mag nested.rings
} -result {0 {ringcheck nested_closed outer: closed
ringcheck nested_closed input: closed}}

# a gap of one unit in any side
foreach side {left right top bottom} {
    test gap-$side "a gap of one unit in the $side side is open" -body {
        says ring_gap_$side.mag ring.rings {^ringcheck ring_gap_\w+ guard: ring open \(a device at 1.600 1.600 um}
    } -result {1 1}
}

test two-pieces "a ring cut on two sides into two pieces is open" -body {
    says ring_two_gaps.mag ring.rings {guard: ring open}
} -result {1 1}

test device-outside "a device outside its ring is reached" -body {
    says ring_outside.mag ring.rings {ring open \(a device at 4.800 1.600 um}
} -result {1 1}

test nwell-gap "an n-well ring with a gap is open" -body {
    says nwell_gap.mag nwell.rings {guard: ring open}
} -result {1 1}

# missing rings
test missing "a device with no tap around it" -body {
    says ring_none.mag ring.rings {guard: ring missing \(no substrate tap ring around the nmos devices alone\)}
} -result {1 1}

test missing-wrong-tap "an n+ ring does not stand in for a substrate ring" -body {
    says ring_wrong_kind.mag ring.rings {guard: ring missing}
} -result {1 1}

test missing-wrong-tap-nwell "a p+ ring does not stand in for an n-well ring" -body {
    says nwell_on_ptap.mag nwell.rings {guard: ring missing}
} -result {1 1}

test missing-uncontacted "a diffusion ring with no contact is no guard ring" -body {
    says ring_uncontacted.mag ring.rings {guard: ring missing}
} -result {1 1}

test missing-contact-apart "a contact off the ring does not tie it" -body {
    says ring_contact_apart.mag ring.rings {guard: ring missing}
} -result {1 1}

# triangles
test triangle-device "a device triangle outside its ring is reached" -body {
    says ring_triangle_device.mag ring.rings {ring open \(a device at 4.800 1.600 um}
} -result {1 1}

test triangle-gap "a tap triangle does not close a gap" -body {
    says ring_triangle_gap.mag ring.rings {guard: ring open}
} -result {1 1}

test missing-inner "a missing inner ring does not hide behind the outer one" -body {
    ringcheck nested_inner_missing.mag nested.rings
} -result {1 {ringcheck nested_inner_missing outer: closed
ringcheck nested_inner_missing input: ring missing (no substrate tap ring around the nemitter devices alone)}}

# two rings of unequal size, each opened, in both orders of the layout and of the list
foreach {mag open} {
    nested_inner_open input  nested_inner_open_swapped input
    nested_outer_open outer  nested_outer_open_swapped outer
} {
    foreach rings {nested.rings nested_swapped.rings} {
        test nested-$mag-$rings "$mag with $rings: only the $open ring is open" -body {
            lassign [ringcheck $mag.mag $rings] status output
            set verdicts {}
            foreach line [lsort [split $output \n]] {
                if {[regexp {^ringcheck \S+ (\w+): (closed|ring open)} $line -> ring verdict]} {
                    lappend verdicts $ring $verdict
                }
            }
            list $status $verdicts
        } -result [list 1 [expr {$open eq "input" ? {input {ring open} outer closed} : {input closed outer {ring open}}}]]
    }
}

# contacts: a stretch of tap over the 0.34 um pitch without a cut
test contact-closed "a strip of cuts all round passes" -body {
    ringcheck contact_closed.mag ring.rings
} -result {0 {ringcheck contact_closed guard: closed}}

foreach {mag what} {
    contact_side_none   "a side whose only cuts are the corners of the next sides"
    contact_side_corner "a side with one contact, at its corner"
    contact_side_narrow "a side whose strip is 5 nm narrower than a cut"
    contact_gap_past    "a gap of 0.345 um in a side's strip"
    contact_split_apart "a side whose strip is half a cut wide"
} {
    test $mag "$what fails" -body {
        says $mag.mag ring.rings {^ringcheck \S+ guard: ring contact gap \(the tap runs over 0.34 um without a contact, and a device at 0.750 0.750 um is reached past the contacts\)$}
    } -result {1 1}
}

test contact-gap-pitch "a gap of exactly the pitch passes" -body {
    ringcheck contact_gap_pitch.mag ring.rings
} -result {0 {ringcheck contact_gap_pitch guard: closed}}

test contact-split "strips stored in pieces narrower than a cut hold cuts once joined" -body {
    ringcheck contact_split.mag ring.rings
} -result {0 {ringcheck contact_split guard: closed}}

# a ring alone, checked around its own inner area
test hole-closed "a stand-alone ring with its strip all round passes" -body {
    ringcheck hole_closed.mag hole.rings
} -result {0 {ringcheck hole_closed ring: closed}}

test hole-contact-gap "a stand-alone ring with a side without cuts fails" -body {
    says hole_contact_gap.mag hole.rings {ring: ring contact gap \(the tap runs over 0.34 um without a contact, and the inner area at 0.000 0.000 um}
} -result {1 1}

test hole-open "a stand-alone ring with a gap closes off nothing" -body {
    says hole_open.mag hole.rings {ring: ring open \(the tap closes off no inner area\)}
} -result {1 1}

test hole-missing "a stand-alone ring without taps is missing" -body {
    says ring_none.mag hole.rings {ring: ring missing \(no substrate tap ring around its own inner area\)}
} -result {1 1}

test hole-with-device "hole stands alone in a ring line" -body {
    says hole_closed.mag bad_hole.rings {FAIL .*bad_hole.rings:2: hole is not a device layer}
} -result {1 1}

# inputs that can't be read
foreach {mag pattern} {
    ring_garbled.mag     {ring_garbled.mag:6: unreadable line: rect 320 320 sixty 480}
    ring_cut.mag         {no << end >> line}
    ring_hierarchy.mag   {a subcell is used}
    ring_nokit.mag       {technology nokit, not ihp-sg13g2}
    ring_empty_rect.mag  {empty rectangle 480 320 320 480}
    ring_garbled_triangle.mag {unreadable line: tri 320 320 480 480 up}
    ring_empty_triangle.mag   {empty triangle 480 320 320 480}
    ring_bare_triangle.mag    {unreadable line: tri 320 320 480 480}
    no_such.mag          {no layout at}
} {
    test unreadable-$mag "$mag fails" -body {
        says $mag ring.rings "^ringcheck \\S+: FAIL .*[string map {. \\. ( \\( ) \\) < \\< > \\>} $pattern]"
    } -result {1 1}
}

foreach {rings pattern} {
    empty.rings      {no ring listed for set x}
    bad_kind.rings   {unknown ring kind pwell}
    bad_layer.rings  {metal1 is not a device layer}
    bad_line.rings   {unreadable ring line}
    no_such.rings    {no ring list at}
} {
    test unreadable-$rings "$rings fails" -body {
        says ring_closed.mag $rings "FAIL .*$pattern"
    } -result {1 1}
}

test unlisted-set "a set with no ring line fails" -body {
    says ring_closed.mag ring.rings {FAIL no ring listed for set y} y
} -result {1 1}

test no-device "a ring whose devices are absent is undecided and fails" -body {
    says ring_closed.mag nwell.rings {FAIL ring_closed guard: no pmos device in the layout to enclose}
} -result {1 1}

test usage "a call with missing arguments fails" -body {
    catch {exec [info nameofexecutable] $::script 2>@1} output
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
