package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root checks ringnet.tcl]

proc case {name} {
    ringnet::read_file [file join $::cases $name]
}

set reference ".subckt sub_ring_x ring\n.ends\n"

test ringnet-clean "a bare ring matches" -body {
    ringnet::compare sub_ring_x $reference $reference
} -result {}

test ringnet-device "a device in the layout fails" -body {
    ringnet::compare sub_ring_x $reference [case ringnet_device.spice]
} -result {the layout extracts 1 devices}

test ringnet-split-one-way "an extra port in the layout fails" -body {
    ringnet::compare sub_ring_x $reference [case ringnet_split.spice]
} -match glob -result {ports differ*}

test ringnet-split-other-way "an extra port in the schematic fails" -body {
    ringnet::compare sub_ring_x [case ringnet_split.spice] $reference
} -match glob -result {ports differ*}

test ringnet-garbled "a garbled extraction fails" -body {
    ringnet::compare sub_ring_x $reference [case ringnet_garbled.spice]
} -match glob -result {extracted: unreadable line*}

test ringnet-empty "an empty extraction fails" -body {
    ringnet::compare sub_ring_x $reference ""
} -result {extracted: no subcircuit}

test ringnet-missing "a missing layout fails the command" -body {
    set runs [makeDirectory ringnet_missing]
    set status [catch {exec [info nameofexecutable] [file join $root checks ringnet.tcl] $runs $runs sub_ring_x} output]
    list $status [regexp {ringnet sub_ring_x: FAIL} $output]
} -result {1 1}

test ringnet-drawn "a drawn substrate ring extracts as its one port" -body {
    set folder [makeDirectory ringnet_drawn]
    exec [info nameofexecutable] [file join $root primitives build.tcl] sub_ring a $folder
    exec [info nameofexecutable] [file join $root checks ringnet.tcl] $folder [file join $folder run] sub_ring_a
} -result {ringnet sub_ring_a: match}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
