# benches/rstring.sp through ngspice at tt on the generator's own netlists: the string's resistance
# against the kit model's sheet and head resistance, and the tap errors of a string with one
# segment drawn 2% longer or shorter

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root primitives lib params.tcl]
source [file join $root primitives lib netlist.tcl]
source [file join $root primitives lib rstring.tcl]

set sets_file [file join $root primitives rppd_string.sets]
set sets [dict create]
dict for {name parameters} [params::library_sets $sets_file] {
    dict set sets $name [params::check_rstring $parameters]
}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Kit model figures at tt: sheet resistance, head resistance times width, and the width offsets of
# the subcircuit and of the r3_cmc model, which add
set models [file join $deck::models models]

proc model_figure {file section pattern} {
    set path [file join $::models $file]
    set text [slurp $path]
    if {![regexp -indices -line "^$section\$" $text start]} {
        error "no section $section in $path"
    }
    if {![regexp -line -start [lindex $start 0] $pattern $text -> value]} {
        error "no match for $pattern after $section in $path"
    }
    return $value
}
set sheet [model_figure cornerRES.lib {\.LIB res_typ} "^\\s*\\.param rsh_rppd\\s*=\\s*($number)\$"]
set head [model_figure resistors_mod.lib {\.subckt rppd 1 2 bn} "^\\+rzspec=($number)e-6\$"]
set offset [model_figure resistors_mod.lib {\.subckt rppd 1 2 bn} "^\\+weff=w\\+($number)e-6\$"]
set model_offset [model_figure resistors_mod.lib {\.model res_rppd r3_cmc} "^\\+xw=($number)\$"]

# One straight segment by hand: the body in squares of the effective width, and a head at each end
proc segment_ohm {w l} {
    expr {$::sheet * $l / ($w + $::offset + $::model_offset) + 2 * $::head / $w}
}

# The generator's netlists, with segment SEGMENT of every string drawn FACTOR times as long,
# and the resistor models, which the deck runner leaves out
proc generated {segment factor dir} {
    set files {}
    set path [file join $dir models.spice]
    set channel [open $path w]
    puts $channel ".lib [file join $::models cornerRES.lib] res_typ"
    close $channel
    lappend files $path
    dict for {name parameters} $::sets {
        set cell rppd_string_$name
        set path [file join $dir $cell.spice]
        rstring::netlist $path $cell $parameters primitives/rppd_string.tcl
        set text [slurp $path]
        set l [dict get $parameters l]
        set longer [expr {$l * $factor}]
        if {[regsub -line "^(XR$segment \\S+ \\S+ sub rppd w=\\S+) l=${l}u$" $text "\\1 l=${longer}u" text] != 1} {
            error "no segment $segment in $cell"
        }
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

# Signed tap errors by hand in the deck's order, segment SEGMENT being FACTOR times as long
proc hand_errors {segment factor} {
    set errors {}
    dict for {name parameters} $::sets {
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        set segments [dict get $parameters segments]
        set plain [segment_ohm $w $l]
        set changed [segment_ohm $w [expr {$l * $factor}]]
        set total [expr {($segments - 1) * $plain + $changed}]
        foreach tap [dict get $parameters taps] {
            set below [expr {$tap * $plain + ($tap >= $segment ? $changed - $plain : 0)}]
            lappend errors [expr {100 * ($below / $total / (double($tap) / $segments) - 1)}]
        }
    }
    return $errors
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]: $values"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance * abs($want)} {
            return "$value against $want"
        }
    }
    return ok
}

# the deck instantiates every set with its own ports, and compares every tap with its drawn share
test rstring-deck-taps "rstring.sp holds the taps and shares of every set, in order" -body {
    set deck [slurp [file join $root benches rstring.sp]]
    set wrong {}
    dict for {name parameters} $sets {
        set cell rppd_string_$name
        set nodes {}
        foreach port [rstring::ports $parameters] {
            lappend nodes [expr {$port in {a sub} ? 0 : "${port}_$name"}]
        }
        if {![regexp -line "^X$cell [join $nodes] $cell\$" $deck]} {
            lappend wrong "X$cell does not connect [join $nodes]"
        }
        set found {}
        foreach {- index share} [regexp -all -inline -line \
                "^let tap_dev_pct = 100 \\* \\(v\\(t(\\d+)_$name\\) / v\\(b_$name\\) / ($::number) - 1\\)\$" $deck] {
            lappend found $index $share
        }
        set expected {}
        set index 0
        foreach tap [dict get $parameters taps] {
            lappend expected [incr index] [expr {double($tap) / [dict get $parameters segments]}]
        }
        if {[llength $found] != [llength $expected]} {
            lappend wrong "$cell: taps $found, expected $expected"
            continue
        }
        foreach {index share} $found {want_index want} $expected {
            if {$index != $want_index || abs($share - $want) > 1e-9} {
                lappend wrong "$cell: tap $index at $share, expected tap $want_index at $want"
            }
        }
    }
    set wrong
} -result {}

test rstring-hand-figures "the kit model's figures are read: 260 Ohm a square, 35 Ohm um a head" -body {
    list $sheet $head $offset $model_offset
} -result {260.0 35 0.006 0.006}

# Hand resistance of each string against the deck's total at tt, within 1%
test rstring-hand-total "total_kohm of every string is its segments times the hand segment" -body {
    set expected {}
    dict for {name parameters} $sets {
        lappend expected [expr {[dict get $parameters segments] * \
            [segment_ohm [dict get $parameters w] [dict get $parameters l]] / 1000}]
    }
    near [figures [deck::run $root benches/rstring.sp [list generated 2 1.0]] total_kohm] $expected 0.01
} -result ok

# The model's bias dependence alone leaves about 2e-4 % on equal segments
test rstring-equal "equal segments give tap errors under 1e-3 %" -body {
    set values [figures [deck::run $root benches/rstring.sp [list generated 2 1.0]] tap_err_pct]
    list [llength $values] [expr {[tcl::mathfunc::max {*}$values] < 1e-3}]
} -result {12 1}

# The first versions of the two cases above fail and stay in as listed misses (tests/misses)
test rstring-hand-total-width "total_kohm against a hand segment of width w + 0.006 um, within 1%" -body {
    set expected {}
    dict for {name parameters} $sets {
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        lappend expected [expr {[dict get $parameters segments] * ($sheet * $l / ($w + $offset) + 2 * $head / $w) / 1000}]
    }
    near [figures [deck::run $root benches/rstring.sp [list generated 2 1.0]] total_kohm] $expected 0.01
} -result ok

test rstring-equal-strict "equal segments give tap errors under 1e-6 %" -body {
    set values [figures [deck::run $root benches/rstring.sp [list generated 2 1.0]] tap_err_pct]
    list [llength $values] [expr {[tcl::mathfunc::max {*}$values] < 1e-6}]
} -result {12 1}

# The second segment 2% longer: taps before it read low and taps after it high
foreach {label factor} {longer 1.02 shorter 0.98} {
    test rstring-$label "a second segment 2% $label gives the hand tap errors, with their sign" -body {
        set output [deck::run $root benches/rstring.sp [list generated 2 $factor]]
        set signed [figures $output tap_dev_pct]
        set absolute {}
        foreach value $signed {
            lappend absolute [expr {abs($value)}]
        }
        set hand [hand_errors 2 $factor]
        list [near $signed $hand 0.02] [near [figures $output tap_err_pct] $absolute 1e-9] \
            [expr {[lindex $signed 0] < 0}] [expr {[lindex $signed 1] > 0}]
    } -result [expr {$factor > 1 ? {ok ok 1 1} : {ok ok 0 0}}]
}

cleanupTests
