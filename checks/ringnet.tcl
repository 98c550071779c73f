# Stand-in for LVS of a ring cell, which holds no device:
# tclsh checks/ringnet.tcl LAYOUT_FOLDER RUN_FOLDER CELL ...
# Magic extracts each ring, and the extracted subcircuit must hold no device and exactly the ports
# of the generator's netlist, whose ptap1 or ntap1 tie counts as a wire.

namespace eval ringnet {}

proc ringnet::subckt {text} {
    set ports ""
    set devices 0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$found} {
                error "more than one subcircuit"
            }
            set found 1
            set ports [lsort $rest]
        } elseif {[regexp -nocase {^\.ends} $line]} {
        } elseif {[regexp -nocase {^\.} $line]} {
        } elseif {[regexp -nocase {^R\S*\s+\S+\s+\S+\s+(ptap1|ntap1)(\s|$)} $line]} {
            # the kit's tie device, a wire to everything but the kit's LVS deck
        } elseif {[regexp {^[A-Za-z]} $line]} {
            incr devices
        } else {
            error "unreadable line: $line"
        }
    }
    if {!$found} {
        error "no subcircuit"
    }
    return [list $ports $devices]
}

proc ringnet::compare {cell reference extracted} {
    if {[catch {subckt $reference} expected]} {
        return "schematic: $expected"
    }
    if {[catch {subckt $extracted} found]} {
        return "extracted: $found"
    }
    lassign $expected ports devices
    lassign $found extracted_ports extracted_devices
    if {$devices != 0} {
        return "the schematic holds $devices devices; a ring holds none"
    }
    if {$extracted_devices != 0} {
        return "the layout extracts $extracted_devices devices"
    }
    if {$ports ne $extracted_ports} {
        return "ports differ: schematic {$ports}, layout {$extracted_ports}"
    }
    return ""
}

proc ringnet::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ringnet::extract {cell layouts run} {
    set mag [file join $layouts $cell.mag]
    if {![file readable $mag]} {
        error "no layout $mag"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir $run
    file copy -force $mag [file join $run $cell.mag]
    set script [file join $run extract.tcl]
    set channel [open $script w]
    puts $channel "load $cell\nselect top cell\nextract all\next2spice lvs\next2spice\nquit -noprompt"
    close $channel
    set here [pwd]
    cd $run
    catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl < /dev/null > magic.log 2>@1}
    cd $here
    set netlist [file join $run $cell.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no extracted netlist (see [file join $run magic.log])"
    }
    return [read_file $netlist]
}

proc ringnet::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh checks/ringnet.tcl LAYOUT_FOLDER RUN_FOLDER CELL ..."
        return 1
    }
    set arguments [lassign $arguments layouts runs]
    set failed 0
    foreach cell $arguments {
        set run [file join $runs $cell]
        file delete -force $run
        set reason ""
        if {[catch {
            set reference [read_file [file join $layouts $cell.spice]]
            set extracted [extract $cell $layouts $run]
            set reason [compare $cell $reference $extracted]
        } message]} {
            set reason $message
        }
        if {$reason eq ""} {
            puts "ringnet $cell: match"
        } else {
            puts "ringnet $cell: FAIL $reason"
            incr failed
        }
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ringnet::main $argv]
}
