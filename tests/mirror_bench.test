# tests/mirror_bench.test: the mirror bench's arithmetic (benches/mirror_figures.tcl) against hand
# calculations, and benches/mirror.sp run through ngspice at tt against its own printed currents.
# Run from anywhere: tclsh tests/mirror_bench.test
# The ngspice tests use build/primitives/CELL.spice when all six mirrors are built, else stand-ins
# of the generators' form written to a temporary folder. They fail (never skip) without ngspice
# or the kit's models.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mirror_figures.tcl]

# numbers agree to REL relative (an absolute floor of 1e-12 % covers a figure of exactly zero)
proc close_to {a b {rel 1e-9}} {
    expr {abs($a - $b) <= $rel * max(abs($a), abs($b)) + 1e-12}
}

# one mirror's lines as a deck prints them
proc lines {cell iin iout {figure ""}} {
    set t "iin_$cell = $iin\niout_$cell = $iout\n"
    if {$figure ne ""} {append t "ratio_err_pct = $figure\n"}
    return $t
}
set one {nmos_mirror_b 4}

# ---------------------------------------------------------------- arithmetic, by hand
test hand-1.0 {iin 10e-6, iout 40.4e-6, ratio 4: 40.4/40 - 1 = 1.0 %} -body {
    set d [dict get [mirror_figures::parse [lines nmos_mirror_b 10e-6 40.4e-6] -ratios $one] nmos_mirror_b]
    list [dict get $d iin] [dict get $d iout] [dict get $d ratio] \
        [close_to [dict get $d ratio_err_pct] 1.0] [close_to [dict get $d ratio_pct] 101.0]
} -result {1e-5 4.04e-5 4 1 1}

test hand-ratio1 {iin 28e-6, iout 27.72e-6, ratio 1: 1 - 27.72/28 = 1.0 %} -body {
    close_to [mirror_figures::ratio_err_pct 28e-6 27.72e-6 1] 1.0
} -result 1

test hand-ratio2 {iin 56e-6, iout 112.56e-6, ratio 2: 112.56/112 - 1 = 0.5 %} -body {
    close_to [mirror_figures::ratio_err_pct 56e-6 112.56e-6 2] 0.5
} -result 1

test limit-past {iout 40.404e-6 over 4 x 10e-6 is 1.01 %: past the 1.0 % max} -body {
    set e [mirror_figures::ratio_err_pct 10e-6 40.404e-6 4]
    list [close_to $e 1.01] [mirror_figures::passes $e 1.0]
} -result {1 0}

test limit-inside {iout 40.396e-6 over 4 x 10e-6 is 0.99 %: inside the 1.0 % max} -body {
    set e [mirror_figures::ratio_err_pct 10e-6 40.396e-6 4]
    list [close_to $e 0.99] [mirror_figures::passes $e 1.0]
} -result {1 1}

test limit-negative {a negative figure never meets the max} -body {
    mirror_figures::passes -0.5 1.0
} -result 0

test order-below {output below the ideal: 39.6e-6 against 40e-6 is +1.0 %, signed ratio 99 %} -body {
    set d [dict get [mirror_figures::parse [lines nmos_mirror_b 10e-6 39.6e-6] -ratios $one] nmos_mirror_b]
    list [close_to [dict get $d ratio_err_pct] 1.0] [close_to [dict get $d ratio_pct] 99.0] \
        [expr {[dict get $d ratio_err_pct] > 0}]
} -result {1 1 1}

test order-above {output above the ideal: 40.4e-6 against 40e-6 is +1.0 %, signed ratio 101 %} -body {
    set d [dict get [mirror_figures::parse [lines nmos_mirror_b 10e-6 40.4e-6] -ratios $one] nmos_mirror_b]
    list [close_to [dict get $d ratio_err_pct] 1.0] [close_to [dict get $d ratio_pct] 101.0] \
        [expr {[dict get $d ratio_err_pct] > 0}]
} -result {1 1 1}

test order-both {both orders, 0.3 % each way, give the same error} -body {
    close_to [mirror_figures::ratio_err_pct 10e-6 40.12e-6 4] [mirror_figures::ratio_err_pct 10e-6 39.88e-6 4]
} -result 1

test printed-attach {each printed figure goes to the mirror whose currents precede it} -body {
    set t "Circuit: * some title\nNo. of Data Rows : 1\n"
    append t [lines nmos_mirror_a 28e-6 28.1e-6 0.357142857142857] [lines nmos_mirror_b 10e-6 40.4e-6 1.0]
    set r [mirror_figures::parse $t -ratios {nmos_mirror_a 1 nmos_mirror_b 4} -printed 1]
    list [dict get $r nmos_mirror_a printed] [dict get $r nmos_mirror_b printed]
} -result {0.357142857142857 1.0}

test six-mirrors {the default table has the six mirrors and their drawn ratios} -body {
    set t ""
    dict for {c r} $mirror_figures::drawn {append t [lines $c 1e-5 [expr {$r * 1e-5}]]}
    set out {}
    dict for {c d} [mirror_figures::parse $t] {lappend out $c [dict get $d ratio] [close_to [dict get $d ratio_err_pct] 0]}
    set out
} -result {nmos_mirror_a 1 1 nmos_mirror_b 4 1 nmos_mirror_c 2 1 pmos_mirror_a 1 1 pmos_mirror_b 4 1 pmos_mirror_c 2 1}

# ---------------------------------------------------------------- loud failures
test fail-missing-iout {a missing output current fails} -body {
    mirror_figures::parse "iin_nmos_mirror_b = 1e-5\n" -ratios $one
} -returnCodes error -match glob -result {*missing line 'iout_nmos_mirror_b = ...'*}

test fail-missing-mirror {a mirror of the table absent from the output fails} -body {
    mirror_figures::parse [lines nmos_mirror_a 1e-5 1e-5]
} -returnCodes error -match glob -result {*missing line 'iin_nmos_mirror_b = ...'*}

test fail-missing-figure {with -printed 1, a mirror without its printed figure fails} -body {
    mirror_figures::parse [lines nmos_mirror_b 1e-5 4e-5] -ratios $one -printed 1
} -returnCodes error -match glob -result {*missing line 'ratio_err_pct = ...'*}

test fail-garbled-number {a garbled number fails} -body {
    mirror_figures::parse "iin_nmos_mirror_b = 1e-5\niout_nmos_mirror_b = 4.04e-5x\n" -ratios $one
} -returnCodes error -match glob -result {*not 'name = number'*4.04e-5x*}

test fail-garbled-form {a line without ' = ' fails} -body {
    mirror_figures::parse "iin_nmos_mirror_b = 1e-5\niout_nmos_mirror_b  4.04e-05\n" -ratios $one
} -returnCodes error -match glob -result {*not 'name = number'*}

test fail-nan {a nan figure fails} -body {
    mirror_figures::parse "[lines nmos_mirror_b 1e-5 4e-5]ratio_err_pct = nan\n" -ratios $one
} -returnCodes error -match glob -result {*not 'name = number'*nan*}

test fail-empty {an empty value fails} -body {
    mirror_figures::parse "iin_nmos_mirror_b = \niout_nmos_mirror_b = 4e-5\n" -ratios $one
} -returnCodes error -match glob -result {*not 'name = number'*}

test fail-twice {a current printed twice fails} -body {
    mirror_figures::parse "[lines nmos_mirror_b 1e-5 4e-5][lines nmos_mirror_b 1e-5 4e-5]" -ratios $one
} -returnCodes error -match glob -result {*printed twice*}

test fail-sign {a negative (wrongly wired) current fails} -body {
    mirror_figures::parse [lines nmos_mirror_b 1e-5 -4e-5] -ratios $one
} -returnCodes error -match glob -result {*not positive*}

test fail-unknown {a mirror not in the table fails} -body {
    mirror_figures::parse [lines nmos_mirror_z 1e-5 4e-5] -ratios $one
} -returnCodes error -match glob -result {*not a known mirror*}

# ---------------------------------------------------------------- through ngspice
source [file join $root tests deck.tcl]

# the cells' netlists: build/primitives when all six are built, else stand-ins of the generators' form
proc netlists {dir} {
    global root
    set built {}
    foreach cell [dict keys $mirror_figures::drawn] {
        set f [file join $root build primitives $cell.spice]
        if {[file exists $f]} {lappend built $f}
    }
    if {[llength $built] == 6} {return $built}
    set out {}
    foreach {cell rail dev w l f} {
        nmos_mirror_a VSS sg13_lv_nmos 2 1 2  nmos_mirror_b VSS sg13_lv_nmos 2 1 2
        nmos_mirror_c VSS sg13_lv_nmos 4 2 4  pmos_mirror_a VDD sg13_lv_pmos 4 1 2
        pmos_mirror_b VDD sg13_lv_pmos 4 1 2  pmos_mirror_c VDD sg13_lv_pmos 4 2 4
    } {
        set r [dict get $mirror_figures::drawn $cell]
        set sz "w=${w}u l=${l}u ng=1"
        set t "* stand-in for build/primitives/$cell.spice\n.subckt $cell in out $rail\n"
        for {set i 1} {$i <= $f} {incr i} {append t "XR$i in in $rail $rail $dev $sz\n"}
        for {set i 1} {$i <= $f * $r} {incr i} {append t "XO$i out in $rail $rail $dev $sz\n"}
        append t "XD1 $rail $rail $rail $rail $dev $sz\nXD2 $rail $rail $rail $rail $dev $sz\n.ends\n"
        set p [file join $dir $cell.spice]
        set fh [open $p w]; puts -nonewline $fh $t; close $fh
        lappend out $p
    }
    return $out
}

proc run_deck {deck} {
    deck::run $::root $deck netlists
}

test ngspice-mirror {benches/mirror.sp at tt: each printed ratio_err_pct equals the one from its printed currents} -body {
    set out [run_deck benches/mirror.sp]
    # the figure lines read exactly 'name = number', six of them
    set figs [regexp -all -line -inline {^ratio_err_pct = .*$} $out]
    if {[llength $figs] != 6} {error "expected 6 ratio_err_pct lines, got [llength $figs]:\n$out"}
    foreach l $figs {
        if {![regexp "^ratio_err_pct = $mirror_figures::num\$" $l]} {error "not 'name = number': '$l'"}
    }
    set bad {}
    dict for {cell d} [mirror_figures::parse $out -printed 1] {
        set p [dict get $d printed]
        set c [dict get $d ratio_err_pct]
        if {![close_to $p $c 1e-6]} {lappend bad "$cell: printed $p, from currents $c"}
        if {![mirror_figures::passes $p 1.0]} {lappend bad "$cell: $p % is past the 1.0 % limit"}
    }
    set bad
} -result {}

test ngspice-mirror-mc {benches/mirror_mc.sp at tt (no mismatch): ratio_pct once, nmos_mirror_a's, and each ratio_pct_CELL from its currents} -body {
    set out [run_deck benches/mirror_mc.sp]
    set lines [regexp -all -line -inline "^ratio_pct = ($mirror_figures::num)\$" $out]
    if {[llength $lines] != 2} {error "expected one ratio_pct line:\n$out"}
    set single [lindex $lines 1]
    set bad {}
    dict for {cell d} [mirror_figures::parse $out -figure ratio_pct] {
        if {![regexp -line "^ratio_pct_$cell = ($mirror_figures::num)\$" $out -> p]} {
            lappend bad "$cell: no ratio_pct_$cell line"
            continue
        }
        if {![close_to $p [dict get $d ratio_pct] 1e-6]} {lappend bad "$cell: printed $p, from currents [dict get $d ratio_pct]"}
        if {abs($p - 100) > 1} {lappend bad "$cell: ratio $p % without mismatch"}
        if {$cell eq "nmos_mirror_a" && ![close_to $single $p 1e-9]} {lappend bad "ratio_pct $single is not nmos_mirror_a's $p"}
    }
    set bad
} -result {}

# parameter sets as the generators read them: cell -> {ratio current}
proc sets_table {} {
    set table {}
    foreach family {nmos_mirror pmos_mirror} {
        set f [open [file join $::root primitives $family.sets]]
        foreach line [split [read $f] \n] {
            if {[regexp {^\s*(#|$)} $line]} continue
            set params [lassign $line name]
            # the channel's sets have no primitive bench
            if {![string match {[a-z]} $name]} continue
            dict set table ${family}_$name [list [dict get $params ratio] [dict get $params current]]
        }
        close $f
    }
    return $table
}

# reference currents of a deck: cell -> amperes
proc deck_currents {deck} {
    set units {u 1e-6 n 1e-9 m 1e-3}
    set f [open [file join $::root $deck]]; set text [read $f]; close $f
    set found {}
    foreach {- kind letter value scale} [regexp -all -line -inline {^Iref_([np])([abc])\s+\S+\s+\S+\s+([0-9.]+)([unm]?)\s*$} $text] {
        set amps [expr {$value * ($scale eq "" ? 1 : [dict get $units $scale])}]
        dict set found [expr {$kind eq "n" ? "nmos" : "pmos"}]_mirror_$letter $amps
    }
    return $found
}

test sets-bench-currents {each bench drives every mirror at its parameter set's current} -body {
    set bad {}
    foreach deck {benches/mirror.sp benches/mirror_mc.sp} {
        set currents [deck_currents $deck]
        dict for {cell params} [sets_table] {
            if {![dict exists $currents $cell]} { lappend bad "$deck: no Iref for $cell"; continue }
            set want [lindex $params 1]
            set got [dict get $currents $cell]
            if {![close_to $got $want 1e-9]} { lappend bad "$deck: $cell at $got A, its set says $want A" }
        }
    }
    set bad
} -result {}

test sets-drawn-ratios {the figures' ratio table is the parameter sets' ratios} -body {
    set bad {}
    dict for {cell params} [sets_table] {
        set drawn [dict get $mirror_figures::drawn $cell]
        if {$drawn != [lindex $params 0]} { lappend bad "$cell: table $drawn, set [lindex $params 0]" }
    }
    list [dict size [sets_table]] $bad
} -result {6 {}}

test sets-currents-order {the current parse tells 28u and 56u apart in both orders} -body {
    set deck [file join [makeDirectory sets_order] order.sp]
    set f [open $deck w]
    puts $f "title\nIref_na a b 56u\nIref_nb c d 28u\n"
    close $f
    set first [deck_currents $deck]
    set f [open $deck w]
    puts $f "title\nIref_na a b 28u\nIref_nb c d 56u\n"
    close $f
    list [dict get $first nmos_mirror_a] [dict get $first nmos_mirror_b] \
        [dict get [deck_currents $deck] nmos_mirror_a] [dict get [deck_currents $deck] nmos_mirror_b]
} -result {5.6e-5 2.8e-5 2.8e-5 5.6e-5}

# exit non-zero on any failure, for CI
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
