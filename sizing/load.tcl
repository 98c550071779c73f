# Sweep load: every capacitance on the CSA node, in open copies of the CSA

source [file join $sizing::root sizing circuit.tcl]
source [file join $sizing::root checks well_junction.tcl]
sizing::load rest

namespace eval sizing::load {
    variable corners {tt ss_hot}
    # AC drive: the first near the bandwidth of a 3.5 ns rise (0.35 over the rise time), which the
    # budget uses, and the second well below it, because some groups are not fixed capacitances
    variable frequencies {100e6 1e6}
    variable variants {plain junction}
    # the integrator's output, held at its closed-loop level in the open copies
    variable held vc
    variable groups {
        xarray_mid arrays xarray_low arrays xinput collector xcascode cascode xsink sink
        xservo_pair servo xintegrator_pair servo xrst_gate reset xpor_gate reset
        xstartup_sense startup xlarge startup
    }
    variable titles {
        arrays_channel "Arrays, gate to channel (overlap and intrinsic, at the operating point)"
        arrays_well "Arrays, gate to the floating well in series with what the well sees in the netlist"
        collector "Q2's collector"
        cascode "Cascode's drains"
        sink "Sink's drains"
        servo "Gates of the servo pairs"
        reset "Reset gates"
        startup "The start-up OTA's input gate and the large-signal device"
        other "Other instances on CSA"
        cd "Cd, the bench's stand-in"
        junction "Wells' junction to substrate, through the gate to well"
    }
    variable budget {300e-6 2.5e-12 450e-6 3.5e-12}
    # base-current noise at this shaping time, CR-RC
    variable shaping 25e-9
    # ddnwpsub's area and sidewall junctions and its fixed corner at zero sidewall distance, from
    # the kit's diode library, for the hand figure of the junction
    variable junction {
        area {cj 70.13e-18 vj 0.3357 mj 0.3874}
        sidewall {cj 471.3008e-18 vj 0.6372219 mj 0.2842892}
        corner {c 5613.62976e-18 vj 0.51 mj 0.3029153}
    }
}

# Instances of csa on the CSA net
proc sizing::load::probed {lines} {
    set names {}
    dict for {name instance} [sizing::circuit::instances $lines csa] {
        foreach node [dict get $instance nodes] {
            if {[string equal -nocase $node csa]} {
                lappend names $name
                break
            }
        }
    }
    if {[llength $names] == 0} {
        sizing::fail "no instance of csa is on CSA"
    }
    return $names
}

proc sizing::load::arrays {lines} {
    set arrays [dict create]
    dict for {name instance} [sizing::circuit::instances $lines csa] {
        if {[string match -nocase moscap_array_* [dict get $instance cell]]} {
            dict set arrays $name [dict create cell [dict get $instance cell] well [string tolower [lindex [dict get $instance nodes] 2]]]
        }
    }
    if {[dict size $arrays] == 0} {
        sizing::fail "csa has no moscap_array instance"
    }
    return $arrays
}

# Two copies of csa with the integrator's output as a port and each instance's CSA connection
# through its own 0 V probe, the second (csa_junction) with ddnwpsub on each array's well
proc sizing::load::copies {lines} {
    variable held
    if {![sizing::circuit::has_node $lines csa $held]} {
        sizing::fail "csa has no net $held"
    }
    set probe [sizing::circuit::copy $lines csa csa_probe [list $held]]
    set extra {}
    foreach name [probed $lines] {
        set probe [sizing::circuit::reroute $probe csa_probe $name CSA csa_$name]
        lappend extra "Vprobe_$name CSA csa_$name 0"
    }
    set probe [sizing::circuit::insert $probe csa_probe [list "* probes" {*}$extra]]

    if {[catch {well::measure [well::arrays $probe]} arrays]} {
        sizing::fail "well junction: $arrays"
    }
    set junction [sizing::circuit::copy [well::rewrite $probe $arrays] csa_probe csa_junction]
    set geometry [dict create]
    foreach array $arrays {
        dict set geometry [string tolower [dict get $array instance]] [dict create area [dict get $array area] \
            perimeter [dict get $array perimeter] zero [dict get $array capacitance]]
    }
    return [list $probe $junction $geometry]
}

proc sizing::load::netlists {context} {
    set lines [sizing::circuit::lines]
    lassign [copies $lines] probe junction
    return [dict create frontend.spice [join $lines \n] probe.spice [join [concat $probe {""} $junction] \n]\n]
}

proc sizing::load::deck {context} {
    variable frequencies
    variable variants
    variable held
    set lines [sizing::circuit::lines]
    set folder [dict get $context folder]
    set levels [sizing::circuit::rest_levels $context $sizing::rest::names]
    set reference [dict get [sizing::corners] $sizing::sized_at]
    set kelvin [format %.2f [expr {[dict get $reference temp] + 273.15}]]
    set sheet [format %g [sizing::sheet_of $reference]]
    set parameters {}
    dict for {port value} $sizing::circuit::bias {
        lappend parameters ${port}_hot=[format %g $value]
    }

    set elements [list ".param [join $parameters] vnw=$sizing::circuit::vnw" "" "* supplies and controls" \
        "VDD vdd 0 {vdd}" "Vrst rst 0 0" "Vpor por 0 0" "Vnw vnw 0 {vnw}" "" {*}$sizing::circuit::options]
    lappend elements "" "* two open copies, IN, CSA and $held held at the channel's operating point from sweep rest, CSA driven at AC"
    foreach variant $variants {
        set cell [expr {$variant eq "plain" ? "csa_probe" : "csa_junction"}]
        set ports {}
        dict for {port value} $sizing::circuit::bias {
            lappend elements "B${port}_$variant vdd ${port}_$variant I = ${port}_hot*(temper+273.15)/$kelvin*$sheet/rsh_rppd"
            lappend ports ${port}_$variant
        }
        lappend elements "Vin_$variant in_$variant 0 [dict get $levels in]" \
            "Vcsa_$variant csa_$variant 0 DC [dict get $levels csa] AC 1" \
            "V${held}_$variant ${held}_$variant 0 [dict get $levels $held]" \
            "Vprobe_cd_$variant csa_$variant cd_$variant 0" "Cd_$variant cd_$variant 0 [format %g $sizing::circuit::load]" \
            "X$variant in_$variant csa_$variant vdd 0 rst por vnw [join $ports] ${held}_$variant $cell"
    }

    # gate to channel of every array unit, and the well's level
    set array_names {}
    set control [list "op" {*}[sizing::circuit::law]]
    dict for {name array} [arrays $lines] {
        set sum {}
        foreach value {cgs cgd cgsol cgdol} {
            lappend sum [sizing::circuit::device_sum $lines $name [dict get $array cell] {xu[0-9]+} n nsg13_lv_pmos $value xplain]
        }
        lappend control "let channel_$name = [join $sum { + }]" "let well_$name = v(xplain.[dict get $array well])"
        lappend array_names channel_$name well_$name
    }
    lappend control {*}[sizing::circuit::echo_row load_op.txt $array_names] "destroy all"

    set probes [probed $lines]
    set ac_names [ac_names $lines]
    lappend control "echo [join $ac_names] > load_ac.txt"
    foreach frequency $frequencies {
        lappend control "ac lin 1 [format %g $frequency] [format %g $frequency]" "let hertz = [format %g $frequency]" \
            "let omega = 2 * pi * hertz"
        foreach variant $variants {
            lappend control "let variant = [lsearch -exact $variants $variant]"
            foreach name $probes {
                lappend control "let c_$name = imag(i(v.x$variant.vprobe_$name)) / omega"
            }
            lappend control "let c_cd = imag(i(vprobe_cd_$variant)) / omega" "let c_total = imag(-i(vcsa_$variant)) / omega"
            dict for {name array} [arrays $lines] {
                lappend control "let follow_$name = mag(v(x$variant.[dict get $array well]))"
            }
            lappend control "echo [join [lmap name $ac_names {string cat {$&} $name}]] >> load_ac.txt"
        }
        lappend control "destroy all"
    }
    return [sizing::circuit::deck "PAMPA sizing: every capacitance on the CSA node, in open copies of the CSA" \
        [list [file join $folder frontend.spice] [file join $folder probe.spice]] $elements $control]
}

proc sizing::load::ac_names {lines} {
    set names [concat hertz variant [lmap name [concat [probed $lines] cd total] {string cat c_ $name}]]
    foreach name [dict keys [arrays $lines]] {
        lappend names follow_$name
    }
    return $names
}

# ddnwpsub at a reverse bias, from its area and perimeter in um2 and um
proc sizing::load::junction_at {area perimeter reverse} {
    variable junction
    set total 0.0
    foreach {part size} [list area $area sidewall $perimeter corner 1] {
        set values [dict get $junction $part]
        set zero [expr {$part eq "corner" ? [dict get $values c] : [dict get $values cj] * $size}]
        set total [expr {$total + $zero * pow(1 + $reverse / [dict get $values vj], -[dict get $values mj])}]
    }
    return $total
}

# Q1 and Q2's current -> the load that it allows, on the line through the budget's two points
proc sizing::load::allowed {current} {
    variable budget
    lassign $budget low_current low_load high_current high_load
    if {$current < $low_current || $current > $high_current} {
        sizing::fail [format "Q1 and Q2 carry %.1f uA, outside the budget's %.0f to %.0f uA" \
            [expr {$current * 1e6}] [expr {$low_current * 1e6}] [expr {$high_current * 1e6}]]
    }
    return [expr {$low_load + ($high_load - $low_load) * ($current - $low_current) / ($high_current - $low_current)}]
}

# ENC in electrons of shot noise 2 q I through a CR-RC shaper of time constant TAU
proc sizing::load::enc {current tau} {
    set q 1.602176634e-19
    return [expr {sqrt(exp(2) / 8.0 * 2 * $q * $current * $tau) / $q}]
}

proc sizing::load::read {folder context} {
    variable groups
    variable variants
    variable frequencies
    set lines [sizing::circuit::lines]
    set probes [probed $lines]
    set arrays [arrays $lines]
    lassign [copies $lines] - - geometry

    set array_names {}
    dict for {name array} $arrays {
        lappend array_names channel_$name well_$name
    }
    set levels [sizing::single_row [file join $folder load_op.txt] $array_names]
    set ac_names [ac_names $lines]
    set rows [sizing::table [file join $folder load_ac.txt] $ac_names]
    if {[llength $rows] != [llength $variants] * [llength $frequencies]} {
        sizing::fail "$folder/load_ac.txt has [llength $rows] rows, not one for each of [join $variants { and }] at each of [llength $frequencies] frequencies"
    }

    set ac [dict create]
    foreach row $rows {
        set values [dict create]
        foreach name $ac_names value $row {
            dict set values $name $value
        }
        set frequency [lsearch -inline -exact -real $frequencies [dict get $values hertz]]
        set variant [lindex $variants [expr {int([dict get $values variant])}]]
        if {$frequency eq "" || $variant eq "" || [dict exists $ac $frequency $variant]} {
            sizing::fail "$folder/load_ac.txt: an unexpected row at [dict get $values hertz] Hz, copy [dict get $values variant]"
        }
        dict set ac $frequency $variant $values
        # every connection of CSA is probed, so the probes add up to the drive
        set sum [dict get $values c_cd]
        foreach name $probes {
            set sum [expr {$sum + [dict get $values c_$name]}]
        }
        set total [dict get $values c_total]
        if {$total <= 0 || abs($sum - $total) > 1e-3 * $total} {
            sizing::fail [format "%s: the probes of the %s copy at %g Hz add up to %.4g fF, but the drive sees %.4g fF" \
                $folder $variant $frequency [expr {$sum * 1e15}] [expr {$total * 1e15}]]
        }
    }

    set figures [dict create]
    foreach frequency $frequencies {
        set parts [dict create]
        foreach name {arrays_channel arrays_well collector cascode sink servo reset startup other} {
            dict set parts $name 0.0
        }
        set members [dict create]
        foreach name $probes {
            set group [expr {[dict exists $groups $name] ? [dict get $groups $name] : "other"}]
            set value [dict get $ac $frequency plain c_$name]
            if {$group eq "arrays"} {
                set channel [dict get $levels channel_$name]
                dict set parts arrays_channel [expr {[dict get $parts arrays_channel] + $channel}]
                dict set parts arrays_well [expr {[dict get $parts arrays_well] + $value - $channel}]
                dict lappend members arrays_channel $name
                dict lappend members arrays_well $name
            } else {
                dict set parts $group [expr {[dict get $parts $group] + $value}]
                dict lappend members $group $name
            }
        }
        dict set parts cd [dict get $ac $frequency plain c_cd]
        dict set parts junction [expr {[dict get $ac $frequency junction c_total] - [dict get $ac $frequency plain c_total]}]
        dict set figures $frequency [dict create parts $parts total [dict get $ac $frequency junction c_total]]
    }
    dict set figures members $members

    # the junction by hand: each well's junction at its reverse bias, seen through the gate to well
    # as C f_plain f_junction, with f each copy's AC well swing over the CSA's
    set frequency [lindex $frequencies 0]
    set hand 0.0
    set zero 0.0
    dict for {name array} $arrays {
        set shape [dict get $geometry $name]
        set at [junction_at [dict get $shape area] [dict get $shape perimeter] [dict get $levels well_$name]]
        set hand [expr {$hand + $at * [dict get $ac $frequency plain follow_$name] * [dict get $ac $frequency junction follow_$name]}]
        set zero [expr {$zero + [dict get $shape zero]}]
    }
    dict set figures hand $hand
    dict set figures zero $zero
    return $figures
}

# The budget's verdict: the sum and the load that the current allows, as {allowed margin met}
proc sizing::load::judge {sum current} {
    set allowed [allowed $current]
    return [list $allowed [expr {$allowed - $sum}] [expr {$sum <= $allowed}]]
}

proc sizing::load::section {results contexts report} {
    variable titles
    variable frequencies
    variable budget
    variable shaping
    set rest [dict get $report results rest]
    foreach corner {tt ss_hot} {
        if {![dict exists $results $corner]} {
            sizing::fail "the load section needs sweep load at $corner"
        }
    }
    foreach corner {ss_hot ff_hot} {
        if {![dict exists $rest $corner]} {
            sizing::fail "the load section needs sweep rest at $corner"
        }
    }
    set shown [dict keys $results]
    set used [lindex $frequencies 0]
    set lines {}
    lappend lines "## Input current and load budget (sweeps load and rest)" ""
    lappend lines [format "Every capacitance on the CSA node is measured in two open copies of the CSA (sweep load). IN, CSA and the integrator's output (net vc) are held by sources at the channel's operating point from sweep rest, and only CSA moves in the AC analysis, so IN is an AC ground as in the closed loop. Each figure is the imaginary part of a current over 2 pi f. Every instance on CSA reaches it through its own 0 V source, and the run fails unless these currents and Cd's add up to the drive's within 0.1%%. The arrays' gate to channel is the units' cgs, cgd and overlaps at the operating point, and the rest of each array's current is its gate to the floating well in series with what the well sees. The second copy adds ddnwpsub on each array's well from the drawn well's area and perimeter (checks/well_junction.tcl), and the difference between the copies is the junction's share. The budget uses %g MHz, about 0.35 over a 3.5 ns rise. Some groups change with frequency, because they are not fixed capacitances, so %g MHz is shown beside it."  \
        [expr {$used / 1e6}] [expr {[lindex $frequencies 1] / 1e6}]]
    lappend lines ""
    set columns {}
    foreach frequency $frequencies {
        foreach corner $shown {
            lappend columns [list $corner $frequency]
        }
    }
    lappend lines "| Group | Instances | [join [lmap column $columns {format "%s, %g MHz (fF)" [lindex $column 0] [expr {[lindex $column 1] / 1e6}]}] { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $columns]]"
    set members [dict get $results [lindex $shown 0] members]
    foreach name {arrays_channel arrays_well collector cascode sink servo reset startup other cd junction} {
        set values {}
        set present 0
        foreach column $columns {
            lassign $column corner frequency
            set value [dict get $results $corner $frequency parts $name]
            lappend values [format %.1f [expr {$value * 1e15}]]
            if {$value != 0} {
                set present 1
            }
        }
        if {$name eq "other" && !$present} continue
        set instances [expr {[dict exists $members $name] ? [join [lmap member [dict get $members $name] {string totitle $member}] {, }] : ""}]
        lappend lines "| [dict get $titles $name] | $instances | [join $values { | }] |"
    }
    lappend lines "| Sum, with the junction | | [join [lmap column $columns {format %.1f [expr {[dict get $results {*}$column total] * 1e15}]}] { | }] |"
    lappend lines ""

    set tt [dict get $results tt]
    lappend lines [format "The drawn wells give %.0f fF of junction at zero bias (70 aF/um2 and 0.47 fF/um). By hand at tt, each well's junction at its reverse bias (the grading of the kit's diode model) times the AC well swing over the CSA's in the copy without and with the junction gives %.1f fF on the CSA node, against %.1f fF from the two copies (ratio %.3f)." \
        [expr {[dict get $tt zero] * 1e15}] [expr {[dict get $tt hand] * 1e15}] [expr {[dict get $tt $used parts junction] * 1e15}] \
        [expr {[dict get $tt $used parts junction] / [dict get $tt hand]}]]
    lappend lines ""

    lassign $budget low_current low_load high_current high_load
    set current [dict get $rest ss_hot current]
    set sum [dict get $results ss_hot $used total]
    if {[catch {judge $sum $current} verdict]} {
        set verdict_line "The budget is not met, because $verdict."
    } else {
        lassign $verdict allowed margin met
        set verdict_line [format "At that current the budget allows %.2f pF, and the sum at ss_hot is %.2f pF, so the budget is %s by %.2f pF." \
            [expr {$allowed * 1e12}] [expr {$sum * 1e12}] [expr {$met ? "met" : "not met"}] [expr {abs($margin) * 1e12}]]
    }
    lappend lines [format "The load budget is %.1f pF at %.0f uA in Q1 and Q2 and %.1f pF at %.0f uA, linear between. Q1 and Q2 carry %.1f uA at ss_hot at the operating point (sweep rest). %s The 45 fC rise time (10 to 90%%) at ss_hot is %.2f ns from a %.0f ns transient (sweep rest)." \
        [expr {$low_load * 1e12}] [expr {$low_current * 1e6}] [expr {$high_load * 1e12}] [expr {$high_current * 1e6}] \
        [expr {$current * 1e6}] $verdict_line [expr {[dict get $rest ss_hot rise] * 1e9}] [expr {$sizing::circuit::window * 1e9}]]
    lappend lines ""

    lappend lines "The channel's supply current is the VDD pin's current plus the four bias ports', which the bench draws from the same supply (sweep rest):" ""
    lappend lines "| Corner | Q1 (uA) | Q2 (uA) | VDD pin (uA) | Bias ports (uA) | Channel (uA) | 45 fC rise (ns) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {corner figures} $rest {
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.2f |" $corner [expr {[dict get $figures q1] * 1e6}] \
            [expr {[dict get $figures q2] * 1e6}] [expr {[dict get $figures pin] * 1e6}] [expr {[dict get $figures port] * 1e6}] \
            [expr {[dict get $figures total] * 1e6}] [expr {[dict get $figures rise] * 1e9}]]
    }
    lappend lines ""
    lappend lines [format "The channel draws %.3f times as much at ff_hot as at ss_hot." \
        [expr {[dict get $rest ff_hot total] / [dict get $rest ss_hot total]}]]
    lappend lines ""

    set base [dict get $rest ss_hot base]
    set push [dict get $rest ss_hot push]
    lappend lines [format "Base-current noise at ss_hot and %.0f ns. The base current of Q1 and Q2 and the push source that supplies it each carry full shot noise 2 q I into IN, and a CR-RC shaper of time constant tau gives ENC = (1/q) sqrt((e^2/8) 2 q (I_B + I_push) tau). With I_B = %.3f uA and I_push = %.3f uA at the operating point (sweep rest), ENC = (1/q) sqrt(%.4f x 2 x %.4g C x %.4g A x %.4g s) = %.0f e-." \
        [expr {$shaping * 1e9}] [expr {$base * 1e6}] [expr {$push * 1e6}] [expr {exp(2) / 8}] 1.602176634e-19 \
        [expr {$base + $push}] $shaping [enc [expr {$base + $push}] $shaping]]
    lappend lines ""
    return $lines
}
