package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]

set output "==== a-one first case FAILED\n==== a-two second case FAILED\n==== a-three passing case\n"
set listed {{a.test a-one reason} {a.test a-four reason} {b.test b-one reason}}

test misses-failed "failed cases are read from tcltest's output" -body {
    misses::failed $output
} -result {a-one a-two}

test misses-judge "a listed failure is a miss, an unlisted one fails, a listed pass is named" -body {
    misses::judge $listed a.test [misses::failed $output]
} -result {a-one a-two a-four}

test misses-other-file "entries of another file are not judged" -body {
    misses::judge $listed c.test {c-one}
} -result {{} c-one {}}

test misses-orphans "an entry of a file that did not run is named" -body {
    misses::orphans $listed {a.test c.test}
} -result {{b.test b-one}}

test misses-list "the committed list reads" -body {
    llength [misses::read_list [file join $root tests misses]]
} -match regexp -result {^[0-9]+$}

test misses-garbled "a line without a reason is refused" -body {
    set path [makeFile "a.test a-one\n" misses_garbled]
    misses::read_list $path
} -returnCodes error -match glob -result {*unreadable miss line*}

test misses-missing "a missing list is refused" -body {
    misses::read_list [file join [temporaryDirectory] no_such_list]
} -returnCodes error -match glob -result {no list of misses at*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
