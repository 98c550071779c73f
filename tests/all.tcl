# Unit runner: every tests/*.test in its own tclsh, tcltest totals summed

set here [file dirname [file normalize [info script]]]
source [file join $here misses.tcl]
set listed [misses::read_list [file join $here misses]]
set passed 0
set failed 0
set missed {}
set broken {}
set ran {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    lappend ran $name
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set totals [regexp -all -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $totals] == 0} {
        lappend broken $name
        incr failed
        continue
    }
    foreach {- total pass skip fail} $totals {
        incr passed $pass
        incr failed $fail
        incr failed $skip
    }

    # a listed miss that fails is printed but not counted, and one that passes must leave the list
    lassign [misses::judge $listed $name [misses::failed $output]] misses unlisted passing
    foreach test $misses {
        lappend missed "$name $test"
        incr failed -1
    }
    foreach test $passing {
        puts "listed miss $test of $name did not fail; take it off tests/misses"
        incr failed
    }
    if {$status && [lindex $totals end] == 0} {
        lappend broken $name
        incr failed
    }
}
foreach orphan [misses::orphans $listed $ran] {
    puts "listed miss $orphan names a file that did not run"
    incr failed
}
if {[llength $broken]} {
    puts "broken test files: [join $broken]"
}
foreach miss $missed {
    puts "listed miss: $miss"
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
