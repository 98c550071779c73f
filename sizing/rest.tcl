# Sweep rest: the CSA's operating point and one 45 fC charge at each corner

source [file join $sizing::root sizing circuit.tcl]

namespace eval sizing::rest {
    variable replica xreplica
    variable input xinput
    variable push xpush
    variable pull xpull
    variable output vc
    variable charge 45e-15
    variable names {in copy von vbl csa fold vc unit total pin port q1 q2 base push pull}
}

proc sizing::rest::currents {} {
    set currents {}
    dict for {port value} $sizing::circuit::bias {
        lappend currents "[string toupper $port] port" $value
    }
    return $currents
}

proc sizing::rest::netlists {context} {
    return [dict create frontend.spice [join [sizing::circuit::lines] \n]]
}

proc sizing::rest::deck {context} {
    variable replica
    variable input
    variable push
    variable pull
    variable output
    variable charge
    variable names
    set lines [sizing::circuit::lines]
    foreach name {replica input push pull} {
        set $name [list [set $name] [dict get [sizing::circuit::instance $lines csa [set $name]] cell]]
    }
    set units [llength [sizing::circuit::devices $lines [lindex $replica 1] {x[ab][0-9]+}]]
    set control [list "op" {*}[sizing::circuit::law] \
        "let in = v(in)" "let copy = v(xdut.xcsa.copy)" "let von = v(xdut.xcsa.von)" "let vbl = v(xdut.xcsa.vbl)" \
        "let csa = v(csa)" "let fold = v(xdut.xcsa.fold)" "let vc = v(xdut.xcsa.$output)" \
        "let unit = ([sizing::circuit::device_sum $lines {*}$replica {x[ab][0-9]+} n nsg13_lv_pmos ids]) / $units" \
        "let pin = -i(vdd)" "let port = -i(vbias)" "let total = pin + port" \
        "let q1 = [sizing::circuit::device_sum $lines {*}$input {xqa[0-9]+} q qnpn13g2 ic]" \
        "let q2 = [sizing::circuit::device_sum $lines {*}$input {xqb[0-9]+} q qnpn13g2 ic]" \
        "let base = [sizing::circuit::device_sum $lines {*}$input {xq[ab][0-9]+} q qnpn13g2 ib]" \
        "let push = [sizing::circuit::device_sum $lines {*}$push {xa[0-9]+} n nsg13_lv_pmos ids]" \
        "let pull = [sizing::circuit::device_sum $lines {*}$pull {xo[0-9]+} n nsg13_lv_nmos ids]" \
        {*}[sizing::circuit::echo_row rest.txt $names] "destroy all" \
        {*}[sizing::circuit::transient $charge rest_45.txt]]
    return [sizing::circuit::deck "PAMPA sizing: the CSA at rest and one 45 fC charge" \
        [list [file join [dict get $context folder] frontend.spice]] [sizing::circuit::drive] $control]
}

proc sizing::rest::read {folder context} {
    variable names
    variable charge
    set figures [sizing::single_row [file join $folder rest.txt] $names]
    foreach {name high low} {knee vbl von rest in csa onset copy von headroom fold csa} {
        dict set figures $name [expr {[dict get $figures $high] - [dict get $figures $low]}]
    }
    dict set figures current [expr {[dict get $figures q1] + [dict get $figures q2]}]
    if {[dict get $figures unit] <= 0} {
        sizing::fail "$folder/rest.txt: the replica carries no current"
    }
    dict set figures distance [expr {[dict get $figures onset] - [dict get $figures rest]}]
    set step [sizing::circuit::charge $folder rest_45.txt $charge]
    dict set figures rise [dict get $step rise]
    dict set figures sensitivity [dict get $step sensitivity]
    return $figures
}

proc sizing::rest::section {results contexts report} {
    set all [dict get $report results]
    set lines {}
    lappend lines "## Replica and knee distance (sweeps rest and knee)" ""
    lappend lines "The baseline V_BL (net vbl) is set a knee distance above the replica's inversion onset (net von). The replica is a diode-connected group of array units with its source on the copy of IN (net copy), and the knee distance is the drop of the rppd string Xknee at the knee current. Sweep rest takes the operating point of the whole CSA at each corner with the charge bench's drive and the bias ports at the T/R law."
    lappend lines ""
    lappend lines "| Corner | IN (V) | copy (V) | von (V) | vbl (V) | Knee vbl - von (V) | CSA (V) | Cascode headroom fold - CSA (V) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        lappend lines "| $corner | [join [lmap key {in copy von vbl knee csa headroom} {sizing::volts [dict get $figures $key]}] { | }] |"
    }
    lappend lines ""

    if {![dict exists $all moscap]} {
        sizing::fail "the replica section needs sweep moscap"
    }
    set moscap [dict get $all moscap]
    lappend lines "An array unit at rest has IN on its source and drain and the CSA on its gate, so its source-to-gate voltage is IN - CSA. The replica's onset, as a source-to-gate voltage, is copy - von at the replica's own current a unit. Beside it is the onset of one unit from sweep moscap, a diode-connected unit with its source at $sizing::moscap::channel V and its well at $sizing::moscap::well V at that sweep's current, also as a source-to-gate voltage. The distance to the knee is the replica's onset less IN - CSA (sweeps rest and moscap)."
    lappend lines ""
    lappend lines "| Corner | Replica current a unit (nA) | Replica onset copy - von (V) | Unit onset, sweep moscap (V) | Its current (nA) | Rest IN - CSA (V) | Distance to the replica's onset (V) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        if {![dict exists $moscap $corner]} {
            sizing::fail "the replica section needs sweep moscap at $corner"
        }
        set unit [dict get $moscap $corner]
        lappend lines [format "| %s | %.1f | %s | %s | %.1f | %s | %s |" $corner [expr {[dict get $figures unit] * 1e9}] \
            [sizing::volts [dict get $figures onset]] [sizing::volts [expr {$sizing::moscap::channel - [dict get $unit onset]}]] \
            [expr {[dict get $unit current] * 1e9}] [sizing::volts [dict get $figures rest]] [sizing::volts [dict get $figures distance]]]
    }
    lappend lines ""
    lassign [sizing::extreme $results knee least] low low_corner
    lassign [sizing::extreme $results knee greatest] high high_corner
    lassign [sizing::extreme $results headroom least] room room_corner
    lappend lines [format "The drawn string gives a knee of %s V (%s) to %s V (%s). The cascode has least headroom at %s, %s V." \
        [sizing::volts $low] $low_corner [sizing::volts $high] $high_corner $room_corner [sizing::volts $room]]
    lappend lines ""
    return $lines
}
