# Well-junction variant of the charge bench: drawn wells, the netlist copy, the diode's capacitance
# and the rise-time verdict

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root checks well_junction.tcl]

set scratch [file join $root build tests well_junction_[pid]]
file delete -force $scratch
file mkdir $scratch
set well::layouts [file join $cases well_moscap_array_%s.mag]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc lines_of {path} {
    return [split [slurp $path] \n]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# A log as ngspice prints it, one rise_ns line for each value
proc log_of {name values} {
    set lines {"No. of Data Rows : 8020" "baseline            =  7.253636e-01"}
    foreach value $values {
        lappend lines "rise_ns = $value"
    }
    return [spit [file join $::scratch logs $name] [join $lines \n]\n]
}

proc repeat {value count} {
    return [lrepeat $count $value]
}

# Drawn wells

# Three nwell rectangles in 0.01 um units: A (0 0)-(1000 600), B (800 200)-(1500 1000) overlapping A
# on (800 200)-(1000 600), and C (1500 200)-(1800 500) touching B along x = 1500.
# Area: 600000 + 560000 - 80000 + 90000 = 1170000 units, 117 um2.
# Perimeter: 3200 + 3000 - 1200 for A and B, then C adds 1200 less twice the 300 shared, 5600 units, 56 um.
# Summed without the merge they would give 125 um2 and 74 um.
test well-area-merged {overlapping and touching wells are merged before area and perimeter} -body {
    lassign [well::geometry [file join $cases well_moscap_array_t.mag]] area perimeter
    list [near $area 117.0 1e-9] [near $perimeter 56.0 1e-9]
} -result {1 1}

test well-union-apart {wells apart and wells touching at a corner add up} -body {
    list [well::union {{0 0 10 10} {20 0 30 10}}] [well::union {{0 0 10 10} {10 10 20 20}}]
} -result {{200 80} {200 80}}

test well-union-inside {a well inside another adds nothing} -body {
    well::union {{0 0 100 50} {10 10 20 20}}
} -result {5000 300}

test well-layout-missing {a missing layout fails} -body {
    well::geometry [file join $cases well_moscap_array_none.mag]
} -returnCodes error -match glob -result {*no layout*}

test well-layout-bare {a layout without nwell fails} -body {
    well::geometry [file join $cases well_moscap_array_bare.mag]
} -returnCodes error -match glob -result {*no nwell*}

test well-layout-garbled {a garbled layout fails} -body {
    well::geometry [file join $cases well_moscap_array_garbled.mag]
} -returnCodes error -match glob -result {*unreadable line*}

# Netlist copy

test well-rewrite-subckt {the diode sits in csa on the array's well, and nowhere else} -body {
    set lines [lines_of [file join $cases well_rewrite.spice]]
    set copy [well::rewrite $lines [well::measure [well::arrays $lines]]]
    set found {}
    set subckt ""
    foreach line $copy {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt $name
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set subckt ""
        } elseif {[regexp -nocase {ddnwpsub} $line] && ![string match "\\**" $line]} {
            lappend found $subckt [lrange $line 0 end]
        }
    }
    set found
} -result {csa {Xwell_FB1 w VSS ddnwpsub ab=117p pb=56u}}

test well-rewrite-keeps {the copy is the netlist plus two lines} -body {
    set lines [lines_of [file join $cases well_rewrite.spice]]
    set copy [well::rewrite $lines [well::measure [well::arrays $lines]]]
    set kept [lsearch -all -inline -not -regexp $copy {(?i)ddnwpsub|n-well junction}]
    list [expr {[llength $copy] - [llength $lines]}] [expr {$kept eq $lines}]
} -result {2 1}

test well-no-arrays {a netlist without arrays fails} -body {
    well::arrays [lines_of [file join $cases well_no_arrays.spice]]
} -returnCodes error -match glob -result {*no instance of a moscap_array_SET*}

test well-no-well {an array instance without its well node fails} -body {
    well::arrays [lines_of [file join $cases well_no_well.spice]]
} -returnCodes error -match glob -result {*has no well node*}

test well-no-vss {an array in a subcircuit without VSS fails} -body {
    well::arrays [lines_of [file join $cases well_no_vss.spice]]
} -returnCodes error -match glob -result {*has no VSS port*}

test well-no-layout {an array whose layout is missing fails} -body {
    set lines [string map {moscap_array_t moscap_array_none} [lines_of [file join $cases well_rewrite.spice]]]
    well::measure [well::arrays $lines]
} -returnCodes error -match glob -result {*no layout*}

# Diode at zero bias

# The kit's card at xd = 0: 70.13 aF/um2 on the area, 471.3 aF/um on the perimeter and 14.4 um of
# corner sidewall at 389.8 aF/um, so 1000 um2 and 200 um give 70.13 + 94.26 + 5.61 = 170.0 fF
# (164 fF from the rounded 70 aF/um2 and 0.47 fF/um). The diode line is the check's own.
test well-ddnwpsub-ac {one ddnwpsub in an AC run holds the hand figure and the check's own} -body {
    set array [dict create instance Xjunction cell moscap_array_t area 1000.0 perimeter 200.0 \
        well w substrate VSS diode Xwell_junction ends 1]
    set netlist [spit [file join $scratch probe.spice] \
        [join [well::rewrite {".subckt probe w VSS" ".ends"} [list $array]] \n]\n]
    set head [runs::header [runs::corner $well::limits tt]]
    lappend head ".include $netlist"
    set log [runs::run [file join $scratch ac] [file join $cases well_ddnwpsub.sp] $head]
    set measured [runs::single [runs::figures $log] junction_ff ac]
    set hand [expr {(70.13e-18 * 1000 + 471.3008e-18 * 200 + 14.4 * 389.8354e-18) * 1e15}]
    list [near $measured $hand 0.01] [near $measured 164.0 0.05] \
        [near $measured [expr {[well::capacitance 1000 200] * 1e15}] 0.01]
} -result {1 1 1}

# Verdict

test well-rise-past {a rise just past 10 ns with the junction fails} -body {
    set results [dict create tt [dict create plain [repeat 9.9 17] junction [lreplace [repeat 9.0 17] 4 4 10.001]]]
    well::verdict $results {} tt [repeat q 17]
} -result {1 {well junction: FAIL rise_ns 10.001 with the junction at tt, charge q passes 10.0 ns}}

test well-rise-under {a rise just under 10 ns with the junction passes} -body {
    set results [dict create tt [dict create plain [repeat 9.9 17] junction [lreplace [repeat 9.0 17] 4 4 9.999]]]
    lindex [well::verdict $results {} tt [repeat q 17]] 0
} -result 0

test well-rise-plain {the plain run alone past 10 ns does not decide} -body {
    set results [dict create tt [dict create plain [repeat 10.5 17] junction [repeat 9.5 17]]]
    lindex [well::verdict $results {} tt [repeat q 17]] 0
} -result 0

test well-worst-charges {the slowest of unequal rises, in both orders} -body {
    set first [dict create tt [dict create junction [list 7.0 9.5 8.0]]]
    set second [dict create tt [dict create junction [list 8.0 9.5 7.0]]]
    set third [dict create tt [dict create junction [list 9.5 7.0 8.0]]]
    list [well::worst $first] [well::worst $second] [well::worst $third]
} -result {{9.5 tt 1} {9.5 tt 1} {9.5 tt 0}}

test well-worst-corners {the slowest corner, in both orders} -body {
    set first [dict create tt [dict create junction {6.0 8.0}] ss_hot [dict create junction {9.0 7.0}]]
    set second [dict create ss_hot [dict create junction {9.0 7.0}] tt [dict create junction {6.0 8.0}]]
    list [well::worst $first] [well::worst $second]
} -result {{9.0 ss_hot 0} {9.0 ss_hot 0}}

test well-worst-plain {the plain run never counts as the worst} -body {
    well::worst [dict create tt [dict create plain {12.0} junction {6.0}]]
} -result {6.0 tt 0}

test well-missing-run {a corner without its junction run fails} -body {
    set results [dict create tt [dict create plain [repeat 6.0 17] junction [repeat 6.0 17]] \
        ss_hot [dict create plain [repeat 6.0 17]]]
    well::verdict $results {} {tt ss_hot} [repeat q 17]
} -result {1 {well junction: FAIL no junction run at ss_hot}}

# Logs

test well-log-good {seventeen rise times are read in order} -body {
    well::rises [log_of good.log [list 6.5 {*}[repeat 4.0 15] 4.25]]
} -result [list 6.5 {*}[lrepeat 15 4.0] 4.25]

test well-log-missing {a missing log fails} -body {
    well::rises [file join $scratch logs none.log]
} -returnCodes error -match glob -result {*no ngspice log*}

test well-log-empty {an empty log fails} -body {
    well::rises [spit [file join $scratch logs empty.log] ""]
} -returnCodes error -match glob -result {*empty*}

test well-log-garbled {a rise that is not a number fails} -body {
    well::rises [log_of garbled.log [lreplace [repeat 6.0 17] 3 3 6.0.1]]
} -returnCodes error -match glob -result {*not a number*}

test well-log-nan {a rise of nan fails} -body {
    well::rises [log_of nan.log [lreplace [repeat 6.0 17] 3 3 nan]]
} -returnCodes error -match glob -result {*rise_ns = nan*}

test well-log-negative {a negative rise fails} -body {
    well::rises [log_of negative.log [lreplace [repeat 6.0 17] 3 3 -6.0]]
} -returnCodes error -match glob -result {*rise_ns = -6.0*}

test well-log-cut {a log cut after nine charges fails} -body {
    well::rises [log_of cut.log [repeat 6.0 9]]
} -returnCodes error -match glob -result {*9 rise_ns, not 17*}

test well-log-extra {a log with eighteen rises fails} -body {
    well::rises [log_of extra.log [repeat 6.0 18]]
} -returnCodes error -match glob -result {*18 rise_ns, not 17*}

test well-log-aborted {a transient that ngspice aborted voids the log} -body {
    set path [log_of aborted.log [repeat 6.0 17]]
    set channel [open $path a]
    puts $channel "doAnalyses: TRAN:  Timestep too small; time = 1.00989e-08, timestep = 1.25e-21"
    puts $channel "tran simulation(s) aborted"
    close $channel
    well::rises $path
} -returnCodes error -match glob -result {*a transient aborted*}

test well-gather {a failed run and a missing log are both named} -body {
    set folder [file join $scratch gather]
    spit [file join $folder tt_plain ngspice.log] [slurp [log_of plain.log [repeat 6.0 17]]]
    lassign [well::gather $folder tt [dict create tt_junction "ngspice failed"]] results problems
    lassign [well::gather $folder ss_hot {}] - missing
    list [dict keys $results] [dict get $problems tt_junction] [dict keys $missing]
} -result {tt {run tt_junction failed: ngspice failed} {ss_hot_plain ss_hot_junction}}

# Whole check on the stand-in channel

proc layouts_for_standin {} {
    set folder [file join $::scratch layouts]
    file mkdir $folder
    foreach set {a b} {
        file copy -force [file join $::cases well_moscap_array_t.mag] [file join $folder moscap_array_$set.mag]
    }
    return [file join $folder moscap_array_%s.mag]
}

# The check in a tclsh of its own, as from the command line but on the test's layouts. Returns the
# exit status and the output.
proc check_standin {deck folder corners} {
    set arguments [list [file join $::cases well_frontend.spice] $deck $folder $corners]
    set script "source [list [file join $::root checks well_junction.tcl]]
        set well::layouts [list [layouts_for_standin]]
        exit \[well::main [list $arguments]\]"
    set status [catch {exec [info nameofexecutable] << $script 2>@1} output]
    return [list $status $output]
}

test well-standin-tt {the stand-in passes at tt, each junction rise slower than the plain one} -body {
    lassign [check_standin [file join $cases well_charge.sp] [file join $scratch standin] tt] status text
    set rows [regexp -all -inline -line {^\S+\s+([0-9.]+)\s+([0-9.]+)$} $text]
    set slower 0
    foreach {- plain junction} $rows {
        incr slower [expr {$junction > $plain}]
    }
    set copies [list [slurp [file join $scratch standin netlist_plain.spice]] [slurp [file join $scratch standin deck.sp]]]
    set inputs [list [slurp [file join $cases well_frontend.spice]] [slurp [file join $cases well_charge.sp]]]
    list $status [expr {[llength $rows] / 3}] $slower [regexp -line {^well junction: pass} $text] \
        [regexp {csa/Xarray1\s+a\s+W1\s+117.00\s+56.00\s+40.21} $text] [expr {$copies eq $inputs}]
} -result {0 17 17 1 1 1}

test well-standin-cut {a deck with three charges fails on the count} -body {
    set deck [slurp [file join $cases well_charge.sp]]
    regsub -line {^compose charges values .*$} $deck "compose charges values 45f 1.42p 16p" deck
    set cut [spit [file join $scratch well_charge_cut.sp] $deck]
    lassign [check_standin $cut [file join $scratch cut] tt] status text
    list $status [string match "*well junction: FAIL*3 rise_ns, not 17*" $text]
} -result {1 1}

test well-standin-no-deck {a missing deck fails before any run} -body {
    well::main [list [file join $cases well_frontend.spice] [file join $scratch none.sp] [file join $scratch none] tt]
} -result 1 -match glob -output {*FAIL no deck at*}

test well-deck-own-cells {a deck that includes a netlist of its own fails before any run} -body {
    set deck [string map [list ".param tau=10" ".param tau=10\n.include [file join $cases well_frontend.spice]"] \
        [slurp [file join $cases well_charge.sp]]]
    set deck [spit [file join $scratch well_charge_own.sp] $deck]
    well::main [list [file join $cases well_frontend.spice] $deck [file join $scratch own] tt]
} -result 1 -match glob -output {*FAIL deck * has a line of its own cells or models: .include*}

test well-unknown-corner {a corner that the limits file lacks fails} -body {
    well::main [list [file join $cases well_frontend.spice] [file join $cases well_charge.sp] \
        [file join $scratch corner] nokit_hot]
} -result 1 -match glob -output {*FAIL no corner nokit_hot*}

file delete -force $scratch
cleanupTests
