# Our own ngspice runs at the locked corners: models, settings, one run per folder

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc runs::fail {message} {
    error $message
}

proc runs::slurp {path what} {
    if {![file readable $path]} {
        fail "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$what at $path is empty"
    }
    return $text
}

# Every [[corner]] of a limits file, in its order, as name -> settings
proc runs::corners {path} {
    set text [slurp $path "limits file"]
    set corners [dict create]
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set settings [dict create]
        foreach line [split $block \n] {
            if {[regexp {^\s*\[} $line]} break
            if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
            if {![regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
                fail "unread line in a corner of $path: $line"
            }
            dict set settings $key $value
        }
        foreach key {name process vdd temp} {
            if {![dict exists $settings $key]} {
                fail "a corner in $path has no $key"
            }
        }
        dict set corners [dict get $settings name] $settings
    }
    if {[dict size $corners] == 0} {
        fail "no corner in $path"
    }
    return $corners
}

proc runs::corner {path name} {
    set corners [corners $path]
    if {![dict exists $corners $name]} {
        fail "no corner $name in $path"
    }
    return [dict get $corners $name]
}

# The model lines that signoff writes for a corner, then its temperature and supply
proc runs::header {settings} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $settings process]
    set lines {}
    foreach {file key typical} {cornerMOSlv.lib "" "" cornerMOShv.lib "" "" cornerRES.lib res typ
            cornerCAP.lib cap typ cornerHBT.lib hbt typ cornerDIO.lib "" ""} {
        switch $file {
            cornerMOSlv.lib - cornerMOShv.lib {set section mos_$process}
            cornerDIO.lib {set section dio_$process}
            default {
                set level [expr {[dict exists $settings $key] ? [dict get $settings $key] : $typical}]
                set section ${key}_$level
            }
        }
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]"
    return $lines
}

# Writes DECK's title line, the header lines, then the rest of DECK into FOLDER/deck.sp and runs
# it on one thread. Returns the log; a failed run or an error line in the log fails.
proc runs::run {folder deck head} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    if {![file exists [file join $models .spiceinit]]} {
        fail "no kit models at $models"
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $models .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel

    set lines [split [slurp $deck deck] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    close $channel

    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2>@1}]
    cd $here
    set log [slurp [file join $folder ngspice.log] "ngspice log"]
    if {$status} {
        fail "ngspice failed in $folder (see ngspice.log)"
    }
    if {[regexp -line -nocase {^\s*(error\M|.*\merror:|.*could not find|.*cannot open|.*no such|.*pperror|.*syntax error|.*timestep too small|.*simulation\(s\) aborted).*$} $log bad]} {
        fail "ngspice reported a problem in $folder: $bad"
    }
    return $log
}

# Every "name = number" line of a log, as name -> list of values in order
proc runs::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "figure $name is not a number: $value"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

# The one value of a figure, failing when it is missing or printed more than once
proc runs::single {figures name where} {
    if {![dict exists $figures $name]} {
        fail "no $name in $where"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        fail "$name printed [llength $values] times in $where"
    }
    return [lindex $values 0]
}
