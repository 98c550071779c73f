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

# the kit's tie device is a wire here, any other device is not
test ringnet-tie-sub "a ptap1 tie in the schematic matches a bare ring" -body {
    ringnet::compare sub_ring_x ".subckt sub_ring_x ring\nR1 ring sub ptap1 A=13.44p P=44.8u\n.ends\n" $reference
} -result {}

test ringnet-tie-well "an ntap1 tie in the schematic matches a bare ring" -body {
    ringnet::compare nwell_ring_x ".subckt nwell_ring_x ring\nR1 ring well ntap1 A=15.96p P=45.6u\n.ends\n" $reference
} -result {}

test ringnet-other-resistor "an rppd in the schematic fails" -body {
    ringnet::compare sub_ring_x ".subckt sub_ring_x ring\nR1 ring sub rppd w=1u l=1u\n.ends\n" $reference
} -result {the schematic holds 1 devices; a ring holds none}

test ringnet-tie-called "a tie called as a subcircuit counts as a device" -body {
    ringnet::compare sub_ring_x ".subckt sub_ring_x ring\nX1 ring sub ptap1\n.ends\n" $reference
} -result {the schematic holds 1 devices; a ring holds none}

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

# the ring's tie from its parameters: (5 + 1.2)^2 - 25 um2 and 4 (6.2 + 5) um for sub_ring_a
test ring-tie-drawn "the drawn rings carry the kit's tie of their tap's area and perimeter" -body {
    set folder [makeDirectory ring_tie]
    set lines {}
    foreach family {sub_ring nwell_ring} {
        exec [info nameofexecutable] [file join $root primitives build.tcl] $family a $folder
        set channel [open [file join $folder ${family}_a.spice]]
        lappend lines [lindex [regexp -inline -line {^R1 .*$} [read $channel]] 0]
        close $channel
    }
    set lines
} -result {{R1 ring sub ptap1 A=13.44p P=44.8u} {R1 ring well ntap1 A=15.96p P=45.6u}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
