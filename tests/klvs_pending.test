package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks klvs_pending.tcl]

set rows [klvs_pending::rows "# open list\nklayout-lvs:ring_*   no circuit\nother:lvs:x   not ours\n"]

test pending-rows "only klayout-lvs rows are read" -body {
    set rows
} -result {ring_* {no circuit}}

test pending-pass "a match passes" -body {
    klvs_pending::judge {} {mirror_a match}
} -result {{{PASS mirror_a}} 0}

test pending-open "a listed failure is open" -body {
    lindex [klvs_pending::judge $rows {ring_a mismatch}] 1
} -result 0

test pending-fail "an unlisted failure fails" -body {
    klvs_pending::judge $rows {ring_a mismatch mirror_a mismatch}
} -result {{{OPEN ring_a: mismatch [pending klayout-lvs:ring_*]} {FAIL mirror_a: mismatch}} 1}

test pending-stale-row "a row under which nothing fails fails" -body {
    lindex [klvs_pending::judge $rows {ring_a match}] 1
} -result 1

test pending-missing-verdict "a missing verdict file is no match" -body {
    klvs_pending::verdict [makeDirectory empty_runs] mirror_a
} -match glob -result {no verdict at *}

test pending-garbled-verdict "a garbled verdict is no match" -body {
    set folder [makeDirectory garbled_runs]
    file mkdir [file join $folder mirror_a]
    makeFile "Traceback (most recent call last)" verdict [file join $folder mirror_a]
    klvs_pending::verdict $folder mirror_a
} -match glob -result {unreadable verdict*}

test pending-other-cell "a match of another cell is no match" -body {
    set folder [makeDirectory other_runs]
    file mkdir [file join $folder mirror_a]
    makeFile "klvs mirror_b: match" verdict [file join $folder mirror_a]
    klvs_pending::verdict $folder mirror_a
} -match glob -result {unreadable verdict*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
