# Unit runner: every tests/*.test in its own tclsh, tcltest totals summed

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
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
    if {$status && [lindex $totals end] == 0} {
        lappend broken $name
        incr failed
    }
}
if {[llength $broken]} {
    puts "broken test files: [join $broken]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
