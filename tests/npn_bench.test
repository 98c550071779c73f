# The npn pair bench runs through ngspice at tt on stand-ins of the generator's form: pairs with
# 100 Ohm in one side's emitter, whose VBE difference is the side's current times 100 Ohm by hand,
# and npn_pair_c with its emitter track drawn as resistors.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root primitives lib params.tcl]

set sets [params::library_sets [file join $root primitives npn_pair.sets]]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc write_standin {dir cell text} {
    set path [file join $dir $cell.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Every set with DEGENERATED (A, B or none) given 100 Ohm between its devices' emitters and its port
proc standins {degenerated dir} {
    set files {}
    dict for {name parameters} $::sets {
        set cell npn_pair_$name
        set text "* stand-in for $cell\n.subckt $cell ca ba ea cb bb eb sub\n"
        foreach side {A B} {
            set port e[string tolower $side]
            if {$side eq $degenerated} {
                append text "Rdegenerate $port inner$side 100\n"
                set port inner$side
            }
            dict set emitter $side $port
        }
        set count 0
        foreach side [split [dict get $parameters arrangement] ""] {
            set pins [expr {$side eq "A" ? "ca ba" : "cb bb"}]
            append text "XQ[incr count] $pins [dict get $emitter $side] sub npn13G2 Nx=[dict get $parameters nx]\n"
        }
        append text ".ends\n"
        lappend files [write_standin $dir $cell $text]
    }
    return $files
}

# npn_pair_c's B emitter track from the row's middle, a segment a device: Metal3 at 0.088 Ohm a
# square (the kit's typical value for Magic), 0.5 um wide, one device pitch of 6.56 um long
set segment [expr {0.088 * 6.56 / 0.5}]

proc wired {dir} {
    set files [standins none $dir]
    set text "* stand-in for npn_pair_c with its B emitter track\n.subckt npn_pair_c ca ba ea cb bb eb sub\n"
    append text "XQ1 cb bb left2 sub npn13G2 Nx=1\nXQ2 cb bb left1 sub npn13G2 Nx=1\n"
    append text "XQ3 ca ba ea sub npn13G2 Nx=1\n"
    append text "XQ4 cb bb right1 sub npn13G2 Nx=1\nXQ5 cb bb right2 sub npn13G2 Nx=1\n"
    foreach side {left right} {
        append text "R${side}1 eb ${side}1 $::segment\nR${side}2 ${side}1 ${side}2 $::segment\n"
    }
    append text ".ends\n"
    lset files end [write_standin $dir npn_pair_c $text]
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
        if {abs($value - $want) > $tolerance * abs($want)} {
            return "$value against $want"
        }
    }
    return ok
}

# the deck's currents: each side's emitter count times the set's current
test npn-deck-currents "npnpair.sp feeds every side its emitters times the set's current" -body {
    set channel [open [file join $root benches npnpair.sp]]
    set deck [read $channel]
    close $channel
    set wrong {}
    dict for {name parameters} $sets {
        set arrangement [dict get $parameters arrangement]
        foreach side {A B} {
            set devices [regexp -all $side $arrangement]
            set want [expr {$devices * [dict get $parameters nx] * [dict get $parameters current]}]
            set source I[string tolower $side]_$name
            if {![regexp -line "^$source vdd c[string tolower $side]_$name (\\S+)\$" $deck -> value]} {
                lappend wrong "$source missing"
                continue
            }
            set value [expr {[string map {u e-6 n e-9 m e-3} $value]}]
            if {abs($value - $want) > 1e-3 * $want} {
                lappend wrong "$source $value against $want"
            }
        }
    }
    set wrong
} -result {}

# hand calculation: 20 uA, 200 uA and 5 uA (A) or 20 uA (B) through 100 Ohm
test npn-hand-a "npnpair.sp with A degenerated prints 2, 20 and 0.5 mV" -body {
    near [figures [deck::run $root benches/npnpair.sp [list standins A]] dvbe_mv] {2 20 0.5} 0.01
} -result ok

test npn-hand-b "npnpair.sp with B degenerated prints 2, 20 and 2 mV" -body {
    near [figures [deck::run $root benches/npnpair.sp [list standins B]] dvbe_mv] {2 20 2} 0.01
} -result ok

test npn-balanced "balanced stand-ins print under a microvolt" -body {
    set values [figures [deck::run $root benches/npnpair.sp [list standins none]] dvbe_mv]
    list [llength $values] [expr {[tcl::mathfunc::max 0 {*}$values] < 1e-3}]
} -result {3 1}

# The four B emitters of npn_pair_c sit 2 I R and 3 I R above the port, so the B side's VBE at
# its base is raised by their mean, 2.5 I R, with I = 5 uA
test npn-wiring-hand "npn_pair_c's emitter track gives 2.5 I R by hand, within 10%" -body {
    set hand [expr {2.5 * 5e-6 * $segment * 1000}]
    list [format %.4f $hand] [near [lindex [figures [deck::run $root benches/npnpair.sp wired] dvbe_mv] 2] $hand 0.1]
} -result {0.0144 ok}

cleanupTests
