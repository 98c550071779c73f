# The pair benches run through ngspice at tt on stand-ins of the generator's form: balanced pairs,
# and pairs with 1 kOhm in series with one side's source, whose offset is I times 1 kOhm by hand.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]

set pairs {
    cc_pair_a sg13_lv_nmos 2 1 4
    cc_pair_b sg13_lv_pmos 4 0.5 4
    cc_pair_c sg13_lv_pmos 4 1 8
}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Stand-ins with DEGENERATED (a, b or none) given 1 kOhm in its source. That side's bodies sit
# on its inner source node, so no body effect adds to the drop.
proc standins {degenerated cells dir} {
    set files {}
    foreach {cell device w l fingers} $::pairs {
        if {$cell ni $cells} continue
        set text "* stand-in for $cell\n.subckt $cell da ga db gb s body\n"
        if {$degenerated ne "none"} {
            append text "Rdegenerate s s$degenerated 1k\n"
        }
        foreach side {a b} {
            set source [expr {$side eq $degenerated ? "s$side" : "s"}]
            set body [expr {$side eq $degenerated ? "s$side" : "body"}]
            for {set i 1} {$i <= $fingers} {incr i} {
                append text "X[string toupper $side]$i d$side g$side $source $body $device w=${w}u l=${l}u ng=1\n"
            }
        }
        append text "XD1 body body s body $device w=${w}u l=${l}u ng=1\n"
        append text "XD2 body body s body $device w=${w}u l=${l}u ng=1\n.ends\n"
        set path [file join $dir $cell.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend files $path
    }
    return $files
}

proc figures {output name} {
    set values {}
    foreach {- value} [regexp -all -line -inline "^$name = ($::number)\$" $output] {
        lappend values [expr {double($value)}]
    }
    return $values
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]: $values"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance} {
            return "$value against $want"
        }
    }
    return ok
}

set all {cc_pair_a cc_pair_b cc_pair_c}

# hand calculation: 10, 25 and 50 uA through 1 kOhm
test offset-hand-b "pair.sp with side B degenerated prints 10, 25 and 50 mV" -body {
    near [figures [deck::run $root benches/pair.sp [list standins b $all]] offset_mv] {10 25 50} 1e-3
} -result ok

test offset-hand-a "pair.sp with side A degenerated prints the same magnitudes" -body {
    near [figures [deck::run $root benches/pair.sp [list standins a $all]] offset_mv] {10 25 50} 1e-3
} -result ok

# signs: V(ga) - V(gb); B's source raised lifts gb for nmos, and lowers gb for pmos
test offset-sign-b "pair_mc.sp with B degenerated: -10, +25, +50 mV, and cc_pair_a's once more" -body {
    set output [deck::run $root benches/pair_mc.sp [list standins b $all]]
    list [near [concat [figures $output offset_mv_cc_pair_a] [figures $output offset_mv_cc_pair_b] \
        [figures $output offset_mv_cc_pair_c]] {-10 25 50} 1e-3] [near [figures $output offset_mv] {-10} 1e-3]
} -result {ok ok}

test offset-sign-a "pair_mc.sp with A degenerated: +10, -25, -50 mV" -body {
    set output [deck::run $root benches/pair_mc.sp [list standins a $all]]
    list [near [concat [figures $output offset_mv_cc_pair_a] [figures $output offset_mv_cc_pair_b] \
        [figures $output offset_mv_cc_pair_c]] {10 -25 -50} 1e-3] [near [figures $output offset_mv] {10} 1e-3]
} -result {ok ok}

test offset-balanced "balanced stand-ins print no offset" -body {
    near [figures [deck::run $root benches/pair.sp [list standins none $all]] offset_mv] {0 0 0} 1e-9
} -result ok

test missing-cell "a missing pair makes the run fail" -body {
    deck::run $root benches/pair.sp [list standins none {cc_pair_a cc_pair_b}]
} -returnCodes error -match glob -result {ngspice*}

# the decks drive each pair at its parameter set's current
proc set_currents {} {
    set channel [open [file join $::root primitives cc_pair.sets]]
    set currents {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        # the channel's sets have no primitive bench
        if {![string match {[a-z]} [lindex $line 0]]} continue
        dict set currents cc_pair_[lindex $line 0] [dict get [lrange $line 1 end] current]
    }
    close $channel
    return $currents
}

proc deck_currents {deck} {
    set channel [open [file join $::root $deck]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- side letter value} [regexp -all -line -inline {^I([ab])_([abc])\s+\S+\s+\S+\s+([0-9.]+)u\s*$} $text] {
        dict lappend found cc_pair_$letter [expr {$value * 1e-6}]
    }
    return $found
}

test sets-currents "both sides of every pair run at its set's current in both decks" -body {
    set bad {}
    set wanted [set_currents]
    foreach deck {benches/pair.sp benches/pair_mc.sp} {
        set found [deck_currents $deck]
        dict for {cell current} $wanted {
            if {![dict exists $found $cell]} {
                lappend bad "$deck: no current for $cell"
                continue
            }
            foreach value [dict get $found $cell] {
                if {abs($value - $current) > 1e-12} {
                    lappend bad "$deck: $cell at $value A, its set says $current A"
                }
            }
            if {[llength [dict get $found $cell]] != 2} {
                lappend bad "$deck: $cell has [llength [dict get $found $cell]] currents"
            }
        }
    }
    list [dict size $wanted] $bad
} -result {3 {}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
