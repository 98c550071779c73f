# checks/nqs_gate.tcl on made-up rerun logs and pending lists

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks nqs_gate.tcl]

set row "unbuilt:study-nqs   the rerun misses its rail margin\n"
set other "unbuilt:study-crossings   not run yet\n"
set low "nqs: FAIL tt: rfmode 1 lowest level 89.7 mV from VSS, under 130 mV"
set both "$low; ss_hot: rfmode 1 highest level 120.0 mV from vdd, under 130 mV"

proc status {pending log} {
    lindex [nqs_gate::judge $pending $log] 0
}

test gate-open {a margin miss is open under the row} -body {
    list [status $row "nqs: 36 array units at rfmode 1\ntable\n$low\n"] [status $row "$both\n"]
} -result {OPEN OPEN}

test gate-unlisted {a margin miss without the row fails} -body {
    status $other "$low\n"
} -result FAIL

test gate-pass {a pass passes without the row and fails with it} -body {
    list [status $other "nqs: pass\n"] [status $row "nqs: pass\n"]
} -result {PASS FAIL}

test gate-other-failure {a failed run is never open} -body {
    list [status $row "$low; ss_hot plain: run failed, ngspice reported a problem\n"] \
        [status $row "nqs: FAIL no array unit found\n"]
} -result {FAIL FAIL}

test gate-garbled {no verdict, two verdicts or a garbled one fail} -body {
    list [status $row ""] [status $row "$low\nnqs: pass\n"] [status $row "nqs: maybe\n"] \
        [status $row "nqs: FAIL tt: rfmode 1 lowest level x mV from VSS, under 130 mV\n"]
} -result {FAIL FAIL FAIL FAIL}

test gate-commented-row {a row that is commented out does not count} -body {
    status "# $row" "$low\n"
} -result FAIL

test gate-missing-files {a missing log fails through main} -body {
    nqs_gate::main [list /nonexistent/pending /nonexistent/log]
} -output "nqs gate: FAIL no pending list at /nonexistent/pending\n" -result 1

cleanupTests
