# Shared by the CSA sizing sweeps

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff frontend.limits.toml]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # rppd sheet resistance of each cornerRES.lib section in ohm/sq; every deck prints the kit's
    # own value, and a run whose value differs fails
    variable sheet {typ 260.0 wcs 286.0 bcs 234.0}
    # every design current is given at this corner
    variable sized_at ss_hot
}

source [file join $sizing::root benches runs.tcl]
source [file join $sizing::root primitives lib params.tcl]

proc sizing::fail {message} {
    return -code error -errorcode SIZING "sizing: $message"
}

# Corner name -> settings, in the order of the limits file
proc sizing::corners {} {
    variable limits
    if {[catch {runs::corners $limits} corners]} {
        fail $corners
    }
    return $corners
}

proc sizing::sheet_of {settings} {
    variable sheet
    set level [expr {[dict exists $settings res] ? [dict get $settings res] : "typ"}]
    if {![dict exists $sheet $level]} {
        fail "no rppd sheet resistance for res = $level"
    }
    return [dict get $sheet $level]
}

# Beta-multiplier law: a current sized at REFERENCE scales as T/R to SETTINGS
proc sizing::law {settings reference} {
    set kelvin [expr {[dict get $settings temp] + 273.15}]
    set kelvin_ref [expr {[dict get $reference temp] + 273.15}]
    return [expr {$kelvin / $kelvin_ref * [sheet_of $reference] / [sheet_of $settings]}]
}

# What a sweep needs to know about its corner
proc sizing::context {name} {
    variable sized_at
    set corners [corners]
    foreach corner [list $name $sized_at] {
        if {![dict exists $corners $corner]} {
            fail "no corner $corner in the limits file"
        }
    }
    set settings [dict get $corners $name]
    return [dict create corner $name settings $settings \
        factor [law $settings [dict get $corners $sized_at]]]
}

# A set of a .sets file, or DEFAULT while the file does not hold it yet; the file itself must exist
proc sizing::sizes {path name default check} {
    if {[catch {params::read_sets $path} sets]} {
        fail $sets
    }
    if {[dict exists $sets $name]} {
        set parameters [dict get $sets $name]
        set origin "set $name of primitives/[file tail $path]"
    } else {
        set parameters $default
        set origin "default until set $name is in primitives/[file tail $path]"
    }
    if {[catch {{*}$check $parameters} message]} {
        fail "$origin: $message"
    }
    return [dict create parameters $parameters origin $origin]
}

# A deck from its title, element lines and control lines. Every deck prints the temperature and
# rppd sheet resistance that ngspice sees, so the T/R law is checked against the kit in each run.
proc sizing::deck {title elements control} {
    set lines [list "* $title"]
    lappend lines {*}$elements
    lappend lines "" "* temperature and rppd sheet resistance as ngspice sees them" \
        "Blaw_temp law_temp 0 V = temper" "Blaw_sheet law_sheet 0 V = rsh_rppd"
    lappend lines "" ".control" "set numdgt = 10" "set wr_singlescale" "set wr_vecnames" \
        "op" "let celsius = v(law_temp)" "let sheet = v(law_sheet)" \
        "echo temp sheet > law.txt" {echo $&celsius $&sheet >> law.txt} "destroy"
    lappend lines {*}$control
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# Rows of numbers under a header of exactly NAMES, from a wrdata file or echo lines
proc sizing::table {path names {least 1}} {
    variable number
    if {![file readable $path]} {
        fail "no ngspice output at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    set lines [split [string trim $text \n] \n]
    set header [string trim [lindex $lines 0]]
    if {[catch {join $header} spaced] || $spaced ne [join $names]} {
        fail "$path: header '$header' is not '[join $names]'"
    }
    set rows {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        if {[catch {llength $line} size] || $size != [llength $names]} {
            fail "$path:$count: unreadable line '$line'"
        }
        set row {}
        foreach field $line {
            if {![regexp "^$number\$" $field]} {
                fail "$path:$count: not a number: '$field'"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < $least} {
        fail "$path: [llength $rows] rows, fewer than $least"
    }
    return $rows
}

# One column of a table by name
proc sizing::column {rows names name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        fail "no column $name"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# The one row of a table as name -> value
proc sizing::single_row {path names} {
    set rows [table $path $names]
    if {[llength $rows] != 1} {
        fail "$path: [llength $rows] rows, not one"
    }
    set values [dict create]
    foreach name $names value [lindex $rows 0] {
        dict set values $name $value
    }
    return $values
}

# The run's temperature and sheet resistance against the corner's
proc sizing::check_law {folder settings} {
    set law [single_row [file join $folder law.txt] {temp sheet}]
    set temp [dict get $settings temp]
    if {abs([dict get $law temp] - $temp) > 1e-3} {
        fail "$folder ran at [dict get $law temp] C, not at the corner's $temp C"
    }
    set sheet [sheet_of $settings]
    if {abs([dict get $law sheet] - $sheet) > 1e-3 * $sheet} {
        fail "$folder has an rppd sheet resistance of [dict get $law sheet] ohm/sq, not the $sheet of its corner"
    }
}

# Y at X on a line through the points XS, YS, with XS rising
proc sizing::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "[format %.4g $x] lies outside the sweep, [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs end]]"
    }
    set index 0
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        if {$x <= $x1} {
            set y0 [lindex $ys $index]
            set y1 [lindex $ys $index+1]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        incr index
    }
    return [lindex $ys end]
}

# The first X, walking along XS, at which YS reaches LEVEL, or "" when it never does
proc sizing::crossing {xs ys level} {
    set previous {}
    foreach x $xs y $ys {
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {($y0 - $level) * ($y - $level) <= 0 && $y != $y0} {
                return [expr {$x0 + ($x - $x0) * ($level - $y0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    return ""
}

proc sizing::rising {values} {
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b <= $a} {
            return 0
        }
    }
    return 1
}

# Greatest or least of one figure over corner -> figures, as {value corner}
proc sizing::extreme {results key which} {
    set best {}
    dict for {corner figures} $results {
        set value [dict get $figures {*}$key]
        if {$best eq "" || ($which eq "greatest" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $corner]
        }
    }
    if {$best eq ""} {
        fail "no corner to pick from"
    }
    return $best
}

proc sizing::load {sweep} {
    variable root
    if {![regexp {^[a-z_]+$} $sweep]} {
        fail "no sweep named '$sweep'"
    }
    set path [file join $root sizing $sweep.tcl]
    if {![file readable $path]} {
        fail "no sweep $sweep at $path"
    }
    if {![namespace exists ::sizing::$sweep]} {
        uplevel #0 [list source $path]
    }
}

proc sizing::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The corners a sweep runs at: its own list, or all of them
proc sizing::sweep_corners {sweep} {
    if {[info exists ::sizing::${sweep}::corners]} {
        return [set ::sizing::${sweep}::corners]
    }
    return [dict keys [corners]]
}

# A sweep of the whole CSA writes its netlist copies into its folder and runs ngspice in a
# folder below, because runs::run empties the folder that it runs in
proc sizing::simulates_csa {sweep} {
    return [expr {[namespace which ::sizing::${sweep}::netlists] ne ""}]
}

proc sizing::output {sweep folder} {
    if {[simulates_csa $sweep]} {
        return [file join $folder ngspice]
    }
    return $folder
}

# One sweep at one corner in FOLDER, on one thread; its tables are read back, so a run that
# cannot be read fails here and not only in the report
proc sizing::run {sweep corner folder} {
    load $sweep
    set context [context $corner]
    if {$corner ni [sweep_corners $sweep]} {
        fail "sweep $sweep does not run at $corner"
    }
    set output [output $sweep $folder]
    if {[simulates_csa $sweep]} {
        file delete -force $folder
        file mkdir $folder
        dict set context folder [file normalize $folder]
        dict for {name text} [::sizing::${sweep}::netlists $context] {
            write [file join $folder $name] $text
        }
        set deck [file join $folder source.sp]
    } else {
        set deck $folder.sp
    }
    write $deck [::sizing::${sweep}::deck $context]
    set began [clock milliseconds]
    if {[catch {runs::run $output $deck [runs::header [dict get $context settings]]} message]} {
        fail $message
    }
    write [file join $output wall.txt] "seconds\n[format %.3f [expr {([clock milliseconds] - $began) / 1000.0}]]\n"
    check_law $output [dict get $context settings]
    ::sizing::${sweep}::read $output $context
    write [file join $folder done] "$sweep $corner\n"
}

# Figures of every sweep at its corners, as sweep -> corner -> figures, and the contexts
proc sizing::gather {rundir sweeps} {
    set results [dict create]
    set contexts [dict create]
    foreach corner [dict keys [corners]] {
        dict set contexts $corner [context $corner]
    }
    foreach sweep $sweeps {
        load $sweep
        dict set results $sweep [dict create]
        foreach corner [sweep_corners $sweep] {
            if {![dict exists $contexts $corner]} {
                fail "sweep $sweep runs at $corner, which the limits file does not have"
            }
            set context [dict get $contexts $corner]
            set folder [file join $rundir $sweep $corner]
            set output [output $sweep $folder]
            check_law $output [dict get $context settings]
            dict set context folder [file normalize $folder]
            dict set results $sweep $corner [::sizing::${sweep}::read $output $context]
        }
    }
    return [list $results $contexts]
}

proc sizing::micro {value} {
    return [format %.1f [expr {$value * 1e6}]]
}

proc sizing::milli {value} {
    return [format %.2f [expr {$value * 1e3}]]
}

proc sizing::volts {value} {
    return [format %.3f $value]
}
