# mirror_figures.tcl: the arithmetic of benches/mirror.sp and benches/mirror_mc.sp, redone from
# their printed currents. The decks print, for each mirror CELL in turn:
#     iin_CELL = <A>        current into the reference (positive)
#     iout_CELL = <A>       current through the output held at the reference's drain voltage (positive)
#     ratio_err_pct = <%>   mirror.sp:    |Iout/(ratio*Iin) - 1| * 100
#     ratio_pct = <%>       mirror_mc.sp: Iout/(ratio*Iin) * 100
# Every proc raises an error on anything it cannot read; none returns a guess.

namespace eval mirror_figures {
    # drawn output/reference ratio of each mirror (primitives table; output fingers = ratio * reference)
    variable drawn {
        nmos_mirror_a 1  nmos_mirror_b 4  nmos_mirror_c 2
        pmos_mirror_a 1  pmos_mirror_b 4  pmos_mirror_c 2
    }
    # a printed number: ngspice's print/echo form, finite
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc mirror_figures::number {what text} {
    variable num
    if {![regexp "^$num\$" $text]} {
        error "mirror_figures: $what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# |Iout/(ratio*Iin) - 1| * 100, in percent
proc mirror_figures::ratio_err_pct {iin iout ratio} {
    return [expr {abs([ratio_pct $iin $iout $ratio] / 100.0 - 1.0) * 100.0}]
}

# Iout/(ratio*Iin) * 100, in percent (signed)
proc mirror_figures::ratio_pct {iin iout ratio} {
    foreach {what v} [list iin $iin iout $iout ratio $ratio] {
        set v [number $what $v]
        if {!($v > 0)} {
            error "mirror_figures: $what '$v' is not positive (a sign or wiring error in the deck?)"
        }
    }
    return [expr {[number iout $iout] / ([number ratio $ratio] * [number iin $iin]) * 100.0}]
}

# the row's test: a lone max met only by a value in [0, max]
proc mirror_figures::passes {value max} {
    return [expr {$value >= 0 && $value <= $max}]
}

# parse TEXT (a deck's output). Options:
#   -ratios DICT     cell -> drawn ratio (default: the six primitives above); every cell must appear
#   -figure NAME     ratio_err_pct (mirror.sp, default) or ratio_pct (mirror_mc.sp)
#   -printed BOOL    1: each mirror must be followed by exactly one printed figure line (default 0)
# Returns a dict cell -> {iin A iout A ratio R ratio_err_pct % ratio_pct % printed %-or-empty},
# where ratio_err_pct and ratio_pct are computed here from the printed currents.
proc mirror_figures::parse {text args} {
    variable drawn
    variable num
    set opt [dict merge [dict create -ratios $drawn -figure ratio_err_pct -printed 0] $args]
    foreach k [dict keys $opt] {
        if {$k ni {-ratios -figure -printed}} {error "mirror_figures: unknown option $k"}
    }
    set ratios [dict get $opt -ratios]
    set figure [dict get $opt -figure]
    if {$figure ni {ratio_err_pct ratio_pct}} {error "mirror_figures: unknown figure $figure"}

    set seen [dict create]
    set last ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        # only lines that name one of our quantities are read; anything else is ngspice chatter
        if {![regexp {^(iin_|iout_|ratio_err_pct\M|ratio_pct\M)} $line]} continue
        if {![regexp "^(\[A-Za-z0-9_\]+) = ($num)\$" $line -> name value]} {
            error "mirror_figures: line $n is not 'name = number': '$line'"
        }
        set value [number "line $n ($name)" $value]
        if {[regexp {^(iin|iout)_(.+)$} $name -> kind cell]} {
            if {![dict exists $ratios $cell]} {
                error "mirror_figures: line $n: '$cell' is not a known mirror"
            }
            if {[dict exists $seen $cell $kind]} {
                error "mirror_figures: line $n: $kind of $cell printed twice"
            }
            dict set seen $cell $kind $value
            if {$kind eq "iout"} {set last $cell}
        } elseif {$name eq $figure} {
            if {$last eq ""} {
                error "mirror_figures: line $n: $figure before any mirror's currents"
            }
            if {[dict exists $seen $last printed]} {
                error "mirror_figures: line $n: a second $figure after $last's currents"
            }
            dict set seen $last printed $value
        }
    }

    set result [dict create]
    dict for {cell ratio} $ratios {
        foreach kind {iin iout} {
            if {![dict exists $seen $cell $kind]} {
                error "mirror_figures: missing line '${kind}_$cell = ...'"
            }
        }
        set iin [dict get $seen $cell iin]
        set iout [dict get $seen $cell iout]
        set printed ""
        if {[dict exists $seen $cell printed]} {
            set printed [dict get $seen $cell printed]
        } elseif {[dict get $opt -printed]} {
            error "mirror_figures: missing line '$figure = ...' after $cell's currents"
        }
        dict set result $cell [dict create iin $iin iout $iout ratio $ratio \
            ratio_err_pct [ratio_err_pct $iin $iout $ratio] \
            ratio_pct [ratio_pct $iin $iout $ratio] printed $printed]
    }
    return $result
}
