# Sweep moscap: one MOS-capacitor unit against gate voltage, its well tied and floating

namespace eval sizing::moscap {
    variable channel 0.75
    variable well 0.9
    variable gates {0 1.2 0.01}
    # above 1 GOhm the well floats at 1 MHz; the deck checks it
    variable feed 1e9
    # the replica's definition of the onset: one unit, diode-connected, source at the channel
    # level and well at the well level, at this current at ss_hot
    variable onset_current 100e-9
    variable knee 0.3
    variable permittivity [expr {3.9 * 8.8541878128e-12}]
    variable names {gate cgc_tied cgw_tied cgc_float cgw_float well_follow}
    variable steps {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
}

proc sizing::moscap::unit {} {
    set sizes [sizing::sizes [file join $sizing::root primitives moscap_array.sets] csa_array_mid \
        {w 20 l 10 count 1} params::check_moscap]
    return [dict create w [dict get $sizes parameters w] l [dict get $sizes parameters l] origin [dict get $sizes origin]]
}

proc sizing::moscap::currents {} {
    variable onset_current
    return [list "Onset replica (one unit)" $onset_current]
}

proc sizing::moscap::gate_values {} {
    variable gates
    lassign $gates first last step
    set values {}
    set count [expr {int(round(($last - $first) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.3f [expr {$first + $index * $step}]]
    }
    return $values
}

proc sizing::moscap::deck {context} {
    variable channel
    variable well
    variable feed
    variable onset_current
    variable names
    set unit [unit]
    set device "sg13_lv_pmos w=[dict get $unit w]u l=[dict get $unit l]u ng=1"
    set elements [list "* well tied" \
        "Vgate_tied gtied 0 dc 0 ac 1" "Vchannel_tied ctied 0 $channel" "Vwell_tied wtied 0 $well" \
        "Xtied ctied gtied ctied wtied $device" "" \
        "* well floating, fed through [format %g [expr {$feed / 1e9}]] GOhm" \
        "Vgate_float gfloat 0 dc 0 ac 1" "Vchannel_float cfloat 0 $channel" "Vwell_float wfeed 0 $well" \
        "Rwell_float wfeed wfloat $feed" "Xfloat cfloat gfloat cfloat wfloat $device" "" \
        "* onset replica" \
        "Vchannel_onset conset 0 $channel" "Vwell_onset wonset 0 $well" \
        "Ionset gonset 0 [format %.6g [expr {$onset_current * [dict get $context factor]}]]" \
        "Xonset gonset gonset conset wonset $device"]
    set control [list "op" "let onset = v(gonset)" "let tox = @n.xtied.nsg13_lv_pmos\[lp_tox\]" \
        "echo onset tox > moscap_op.txt" {echo $&onset $&tox >> moscap_op.txt} "destroy" \
        "echo [join $names] > moscap.txt" \
        "foreach gate [join [gate_values]]" \
        {  alter vgate_tied dc = $gate} \
        {  alter vgate_float dc = $gate} \
        "  ac lin 1 1meg 1meg" \
        "  let scale = 1e15 / (2 * pi * 1e6)" \
        "  let cgc_tied = imag(i(vchannel_tied)) * scale" \
        "  let cgw_tied = imag(i(vwell_tied)) * scale" \
        "  let cgc_float = imag(i(vchannel_float)) * scale" \
        "  let cgw_float = imag(i(vwell_float)) * scale" \
        "  let well_follow = mag(v(wfloat))" \
        {  echo $gate $&cgc_tied $&cgw_tied $&cgc_float $&cgw_float $&well_follow >> moscap.txt} \
        "  destroy" \
        "end"]
    return [sizing::deck "PAMPA sizing: one MOS-capacitor unit, gate-to-channel and gate-to-well capacitance against gate voltage" \
        $elements $control]
}

proc sizing::moscap::read {folder context} {
    variable names
    variable gates
    variable knee
    variable well
    variable permittivity
    variable onset_current
    variable steps
    set op [sizing::single_row [file join $folder moscap_op.txt] {onset tox}]
    set rows [sizing::table [file join $folder moscap.txt] $names 3]
    set gate [sizing::column $rows $names gate]
    if {![sizing::rising $gate] || [lindex $gate 0] > [lindex $gates 0] || [lindex $gate end] < [lindex $gates 1]} {
        sizing::fail "$folder/moscap.txt: the gate does not rise over [lindex $gates 0] to [lindex $gates 1] V"
    }
    set columns [dict create]
    foreach name [lrange $names 1 end] {
        dict set columns $name [sizing::column $rows $names $name]
    }
    foreach name {cgc_tied cgw_tied cgc_float} {
        foreach value [dict get $columns $name] {
            if {$value <= 0} {
                sizing::fail "$folder/moscap.txt: $name is not above zero"
            }
        }
    }
    # through the feed the well must take almost none of the gate's current
    foreach float [dict get $columns cgw_float] tied [dict get $columns cgw_tied] {
        if {abs($float) > 1e-3 * $tied} {
            sizing::fail "$folder/moscap.txt: the floating well takes [format %.3g $float] fF against [format %.3g $tied] fF tied, so it does not float"
        }
    }

    set unit [unit]
    set area [expr {[dict get $unit w] * [dict get $unit l]}]
    set onset [dict get $op onset]
    set tox [dict get $op tox]
    if {$tox <= 0} {
        sizing::fail "$folder/moscap_op.txt: oxide thickness $tox"
    }
    set oxide [expr {$permittivity / $tox * $area * 1e-12 * 1e15}]
    set rest_gate [expr {$onset + $knee}]
    set rest [dict create]
    foreach name {cgc_tied cgw_tied cgc_float well_follow} {
        dict set rest $name [sizing::interpolate $gate [dict get $columns $name] $rest_gate]
    }

    # from the rest point down: the gate at which inversion has added half the oxide capacitance
    set down [list $rest_gate]
    set added [list 0.0]
    foreach value [lreverse $gate] cgc [lreverse [dict get $columns cgc_tied]] {
        if {$value < $rest_gate} {
            lappend down $value
            lappend added [expr {$cgc - [dict get $rest cgc_tied]}]
        }
    }
    set half [sizing::crossing $down $added [expr {$oxide / 2}]]
    if {$half eq ""} {
        sizing::fail [format "%s: inversion adds at most %.4g fF down to %.3g V, never half of the %.4g fF oxide capacitance" \
            $folder [tcl::mathfunc::max {*}$added] [lindex $down end] $oxide]
    }

    set density [expr {[sizing::interpolate $gate [dict get $columns cgw_tied] $well] / $area}]
    set curve [dict create]
    foreach step $steps {
        foreach name {cgc_tied cgc_float} {
            dict set curve $step $name [sizing::interpolate $gate [dict get $columns $name] $step]
        }
    }
    return [dict create current [expr {$onset_current * [dict get $context factor]}] onset $onset \
        rest_gate $rest_gate rest $rest oxide $oxide half $half density $density curve $curve]
}

proc sizing::moscap::section {results contexts} {
    variable channel
    variable well
    variable feed
    variable knee
    variable steps
    set unit [unit]
    set corners [dict keys $results]
    set lines {}
    lappend lines "## MOS-capacitor unit (sweep moscap)" ""
    lappend lines "One unit of W [dict get $unit w] um and L [dict get $unit l] um ([dict get $unit origin]) has its source and drain at $channel V and its gate swept from 0 to 1.2 V in 10 mV steps. At each step an AC analysis at 1 MHz gives each capacitance as the imaginary part of the current into a DC source over 2 pi f. One copy has its well tied to $well V. A second copy has its well fed through [format %g [expr {$feed / 1e9}]] GOhm from $well V, so the well floats at 1 MHz and its gate-to-channel figure includes the path through the well. The inversion onset is the gate voltage of a third, diode-connected copy with the same source and well at the replica's current. The rest point lies $knee V above the onset, and the oxide capacitance is the kit's oxide (PSP's tox at the corner) times W L."
    lappend lines ""
    lappend lines "Rest capacitances (sweep moscap):" ""
    lappend lines "| Corner | Replica current (nA) | Onset (V) | Rest gate (V) | Gate to channel, tied (fF) | Gate to well, tied (fF) | Gate to channel, floating (fF) | Well swing over gate swing |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set rest [dict get $figures rest]
        lappend lines [format "| %s | %.1f | %s | %s | %.1f | %.1f | %.1f | %.3f |" $corner [expr {[dict get $figures current] * 1e9}] \
            [sizing::volts [dict get $figures onset]] [sizing::volts [dict get $figures rest_gate]] \
            [dict get $rest cgc_tied] [dict get $rest cgw_tied] [dict get $rest cgc_float] [dict get $rest well_follow]]
    }
    lappend lines ""
    lappend lines "Inversion (sweep moscap). The half point is the gate voltage at which the tied unit's gate-to-channel capacitance has risen by half the oxide capacitance over its rest value. The last column is the gate-to-well capacitance of the tied unit with gate and well both at $well V." ""
    lappend lines "| Corner | Oxide capacitance (fF) | Half point (V) | Rest gate less half point (V) | Gate to well at zero bias (fF/um2) |"
    lappend lines "|---|---|---|---|---|"
    dict for {corner figures} $results {
        lappend lines [format "| %s | %.0f | %s | %s | %.2f |" $corner [dict get $figures oxide] [sizing::volts [dict get $figures half]] \
            [sizing::volts [expr {[dict get $figures rest_gate] - [dict get $figures half]}]] [dict get $figures density]]
    }
    lappend lines ""
    lassign [sizing::extreme $results {rest cgc_float} least] low low_corner
    lassign [sizing::extreme $results {rest cgc_float} greatest] high high_corner
    lassign [sizing::extreme [distances $results] distance least] near near_corner
    lassign [sizing::extreme [distances $results] distance greatest] far far_corner
    lappend lines [format "With the well floating, a unit at rest puts %.1f fF (%s) to %.1f fF (%s) between gate and channel. From the rest point the gate must fall by %s V (%s) to %s V (%s) before inversion adds half the oxide capacitance." \
        $low $low_corner $high $high_corner [sizing::volts $near] $near_corner [sizing::volts $far] $far_corner]
    lappend lines ""
    foreach {title key} {"Gate to channel with the well tied (fF)" cgc_tied "Gate to channel with the well floating (fF)" cgc_float} {
        lappend lines "$title against gate voltage (sweep moscap):" ""
        lappend lines "| Gate (V) | [join $corners { | }] |"
        lappend lines "|---|[string repeat ---| [llength $corners]]"
        foreach step $steps {
            set row [list [format %.1f $step]]
            foreach corner $corners {
                lappend row [format %.1f [dict get $results $corner curve $step $key]]
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }
    return $lines
}

proc sizing::moscap::distances {results} {
    set distances [dict create]
    dict for {corner figures} $results {
        dict set distances $corner distance [expr {[dict get $figures rest_gate] - [dict get $figures half]}]
    }
    return $distances
}
