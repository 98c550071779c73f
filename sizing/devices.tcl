# Table devices: every instance of the CSA with its role, family, set and parameters (no run)

namespace eval sizing::devices {
    variable corners {}
    variable source [file join $sizing::root frontend csa.spice]
    variable sets [file join $sizing::root primitives]
}

# Instances of the source's subcircuits in order, each as {name role cell}. The role is the
# comment of the paragraph that holds the instance.
proc sizing::devices::instances {path} {
    if {![file readable $path]} {
        sizing::fail "no CSA source at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set role {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            set role {}
            continue
        }
        if {[string index $line 0] eq "*"} {
            lappend role [string trim [string range $line 1 end]]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside 1}
            .ends {set inside 0}
            + {sizing::fail "$path:$number: a continued line, which the table does not read"}
            x* {
                if {!$inside} {
                    sizing::fail "$path:$number: instance [lindex $words 0] outside a subcircuit"
                }
                if {[llength $role] == 0} {
                    sizing::fail "$path:$number: instance [lindex $words 0] has no comment above it"
                }
                lappend found [list [lindex $words 0] [join $role " "] [lindex $words end]]
            }
            default {
                if {$inside} {
                    sizing::fail "$path:$number: '[lindex $words 0]' is no primitive cell's instance"
                }
            }
        }
    }
    if {[llength $found] == 0} {
        sizing::fail "$path holds no instance"
    }
    return $found
}

# A cell's family and set: the family whose .sets file holds the rest of the name
proc sizing::devices::split_cell {cell folder} {
    set matches {}
    foreach path [lsort [glob -nocomplain -directory $folder *.sets]] {
        set family [file rootname [file tail $path]]
        if {![string match ${family}_* $cell]} continue
        set name [string range $cell [string length $family]+1 end]
        if {[catch {params::read_sets $path} sets]} {
            sizing::fail $sets
        }
        if {[dict exists $sets $name]} {
            lappend matches [list $family $name [dict get $sets $name]]
        }
    }
    if {[llength $matches] != 1} {
        sizing::fail "cell $cell names [llength $matches] family and set pairs in $folder, not one"
    }
    return [lindex $matches 0]
}

proc sizing::devices::rows {path folder} {
    set rows {}
    foreach instance [instances $path] {
        lassign $instance name role cell
        lassign [split_cell $cell $folder] family set parameters
        set shown {}
        foreach {key value} $parameters {
            lappend shown "$key [join $value]"
        }
        lappend rows [list $name $role $family $set [join $shown {, }]]
    }
    return $rows
}

proc sizing::devices::section {results contexts report} {
    variable source
    variable sets
    set lines {}
    lappend lines "## Devices (table devices)" ""
    lappend lines "Every instance of frontend/csa.spice is a primitive cell. The role is the comment above the instance, and the parameters are those of its set in primitives/FAMILY.sets when this report was written."
    lappend lines ""
    lappend lines "| Instance | Role | Family | Set | Parameters |"
    lappend lines "|---|---|---|---|---|"
    foreach row [rows $source $sets] {
        lappend lines "| [join [lmap cell $row {string map {| /} $cell}] { | }] |"
    }
    lappend lines ""
    return $lines
}
