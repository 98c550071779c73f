# Failing cases kept as listed misses: tests/misses holds FILE TEST REASON lines

namespace eval misses {}

proc misses::read_list {path} {
    if {![file readable $path]} {
        error "no list of misses at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set listed {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file test reason]} {
            error "$path:$number: unreadable miss line: $line"
        }
        lappend listed [list $file $test $reason]
    }
    return $listed
}

# names of the cases that tcltest printed as failed
proc misses::failed {output} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# FILE's failed cases against the list: {misses unlisted passing}, the last being listed cases
# that did not fail
proc misses::judge {listed file failed} {
    set misses {}
    set passing {}
    set expected {}
    foreach entry $listed {
        lassign $entry listed_file test
        if {$listed_file ne $file} continue
        lappend expected $test
        if {$test in $failed} {
            lappend misses $test
        } else {
            lappend passing $test
        }
    }
    set unlisted {}
    foreach test $failed {
        if {$test ni $expected} {
            lappend unlisted $test
        }
    }
    return [list $misses $unlisted $passing]
}

# listed entries whose file never ran, which no run could judge
proc misses::orphans {listed ran} {
    set orphans {}
    foreach entry $listed {
        lassign $entry file test
        if {$file ni $ran} {
            lappend orphans "$file $test"
        }
    }
    return $orphans
}
