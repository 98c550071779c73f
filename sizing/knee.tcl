# Sweep knee: sensitivity and cascode headroom against the knee distance, at the 1.08 V hot corners

source [file join $sizing::root sizing circuit.tcl]

namespace eval sizing::knee {
    variable corners {ss_hot ff_hot}
    variable string xknee
    variable targets {0.2 0.25 0.3 0.35 0.4}
    variable charges {45e-15 97e-15}
    variable names {point target scale length knee fold vbl}
}

# The knee string with its segments' length times knee_scale, the drawn length and the count of segments
proc sizing::knee::scaled {lines} {
    variable string
    set cell [dict get [sizing::circuit::instance $lines csa $string] cell]
    lassign [sizing::circuit::block $lines $cell] first last
    set length ""
    set segments 0
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^\s*x\S*\s.*\srppd\s} $line]} continue
        if {![regexp -nocase {\ml=([0-9.]+)u\M} $line -> value]} {
            sizing::fail "$cell: a segment without a length in um: $line"
        }
        if {$length ne "" && $value != $length} {
            sizing::fail "$cell has segments of $length and $value um"
        }
        set length $value
        if {[regexp -nocase {^\s*xr[0-9]+\s} $line]} {
            incr segments
        }
        lset lines $index [regsub -nocase {\ml=[0-9.]+u\M} $line "l=\{${value}u*knee_scale\}"]
    }
    if {$segments == 0} {
        sizing::fail "$cell has no rppd segment"
    }
    return [list $lines $length $segments]
}

proc sizing::knee::netlists {context} {
    lassign [scaled [sizing::circuit::lines]] lines
    return [dict create knee.spice [join $lines \n]]
}

proc sizing::knee::deck {context} {
    variable targets
    variable charges
    variable names
    lassign [scaled [sizing::circuit::lines]] lines length
    # The drive's gmin of 1e-15 S is needed here at ff_hot too, where the 0.35 V point's operating
    # point did not converge at the default 1e-12 S, with gmin or source stepping.
    set elements [list ".param knee_scale=1" {*}[sizing::circuit::drive]]
    set control [list "op" {*}[sizing::circuit::law] \
        "let knee = v(xdut.xcsa.vbl) - v(xdut.xcsa.von)" "echo knee > knee_drawn.txt" {echo $&knee >> knee_drawn.txt} \
        {set drawn = "$&knee"} "destroy all" "echo [join $names] > knee.txt"]
    set point 0
    foreach target $targets {
        incr point
        # the knee is close to proportional to the length
        lappend control "" "let scale = $target / \$drawn" "alterparam knee_scale = \$&scale" "reset"
        foreach charge $charges {
            lappend control {*}[sizing::circuit::transient $charge knee_${point}_[format %.0f [expr {$charge * 1e15}]].txt]
            if {$charge == [lindex $charges 0]} {
                lappend control "let point = $point" "let target = $target" "let length = $length * scale" \
                    "let knee = v(xdut.xcsa.vbl)\[0\] - v(xdut.xcsa.von)\[0\]" "let fold = v(xdut.xcsa.fold)\[0\]" \
                    "let vbl = v(xdut.xcsa.vbl)\[0\]" \
                    "echo [join [lmap name $names {string cat {$&} $name}]] >> knee.txt"
            }
        }
        lappend control "destroy all"
    }
    return [sizing::circuit::deck "PAMPA sizing: the CSA's sensitivity and cascode headroom against the knee distance" \
        [list [file join [dict get $context folder] knee.spice]] $elements $control]
}

proc sizing::knee::read {folder context} {
    variable targets
    variable charges
    variable names
    set drawn [lindex [sizing::table [file join $folder knee_drawn.txt] knee] 0 0]
    set rows [sizing::table [file join $folder knee.txt] $names]
    if {[llength $rows] != [llength $targets]} {
        sizing::fail "$folder/knee.txt has [llength $rows] points, not [llength $targets]"
    }
    set points {}
    foreach row $rows {
        set point [dict create]
        foreach name $names value $row {
            dict set point $name $value
        }
        set index [expr {int([dict get $point point])}]
        foreach charge $charges {
            set label [format %.0f [expr {$charge * 1e15}]]
            set figures [sizing::circuit::charge $folder knee_${index}_$label.txt $charge]
            dict set point sensitivity $label [dict get $figures sensitivity]
        }
        dict set point headroom [expr {[dict get $point fold] - [dict get $point vbl]}]
        lappend points $point
    }
    return [dict create drawn $drawn points $points]
}

proc sizing::knee::section {results contexts} {
    variable charges
    set lines {}
    lappend lines "### Knee distance (sweep knee)" ""
    lappend lines "A copy of the netlist in the run folder gives the knee string's segments the drawn length times a factor, chosen from the drawn string's knee at that corner so that the knee lands near each target. Each point gives the knee it produced, the sensitivity of 45 and 97 fC (the step below the operating point over the charge, from a [format %.0f [expr {$sizing::circuit::window * 1e9}]] ns transient of a 1 ns pulse with 100 ps edges), and the cascode's headroom fold - vbl at 1.08 V. The specification holds the sensitivity between 0.70 and 1.0 mV/fC."
    lappend lines ""
    foreach corner [dict keys $results] {
        set figures [dict get $results $corner]
        lappend lines "At $corner the drawn string gives [sizing::volts [dict get $figures drawn]] V (sweep knee):" ""
        lappend lines "| Target (V) | Segment L (um) | Knee vbl - von (V) | Sensitivity 45 fC (mV/fC) | Sensitivity 97 fC (mV/fC) | Headroom fold - vbl (V) |"
        lappend lines "|---|---|---|---|---|---|"
        foreach point [dict get $figures points] {
            lappend lines [format "| %.2f | %.2f | %s | %.3f | %.3f | %s |" [dict get $point target] [dict get $point length] \
                [sizing::volts [dict get $point knee]] [dict get $point sensitivity 45] [dict get $point sensitivity 97] \
                [sizing::volts [dict get $point headroom]]]
        }
        lappend lines ""
    }
    return $lines
}
