# Sweep fold: headroom of the PMOS fold source, the PMOS cascode and the NMOS sink at 1.08 V

namespace eval sizing::fold {
    variable supply 1.08
    variable order {source cascode sink}
    # |VDS| at which gds has fallen to this share of its value at VDS = 0
    variable fraction 0.1
    variable steps {0 0.6 0.002}
    variable op_names {fold_level id_source vgs_source gm_source vdss_source id_cascode vgs_cascode gm_cascode vdss_cascode
        id_sink vgs_sink gm_sink vdss_sink}
}

# Sizes and ss_hot current of each device, from the sets or the defaults. A mirror's output is
# its reference times the ratio, and the cascode is both sides of its pair, as the CSA wires them.
proc sizing::fold::devices {} {
    set root $sizing::root
    set devices [dict create]
    foreach {name file set model check default} {
        source pmos_mirror.sets csa_fold sg13_lv_pmos mirror {w 10 l 0.5 fingers 44 ratio 1 current 440e-6}
        cascode cc_pair.sets csa_cascode sg13_lv_pmos pair {device sg13_lv_pmos w 10 l 0.3 fingers 8 current 92.5e-6}
        sink nmos_mirror.sets csa_sink sg13_lv_nmos mirror {w 4 l 1 fingers 12 ratio 1 current 60e-6}
    } {
        set sizes [sizing::sizes [file join $root primitives $file] $set $default [list sizing::fold::check $check $model]]
        set parameters [dict get $sizes parameters]
        if {[dict exists $parameters device] && [dict get $parameters device] ne $model} {
            sizing::fail "[dict get $sizes origin]: the $name must be $model, not [dict get $parameters device]"
        }
        set ratio [expr {$check eq "mirror" ? [dict get $parameters ratio] : 2}]
        dict set devices $name [dict create model $model w [dict get $parameters w] l [dict get $parameters l] \
            fingers [expr {[dict get $parameters fingers] * $ratio}] \
            current [expr {[dict get $parameters current] * $ratio}] origin [dict get $sizes origin]]
    }
    return $devices
}

proc sizing::fold::check {kind model parameters} {
    if {$kind eq "mirror"} {
        return [params::check_mirror $parameters $model]
    }
    return [params::check_pair $parameters]
}

proc sizing::fold::currents {} {
    set currents {}
    dict for {name device} [devices] {
        lappend currents "Fold $name" [dict get $device current]
    }
    return $currents
}

proc sizing::fold::instance {name drain gate source body device} {
    return "X$name $drain $gate $source $body [dict get $device model] w=[dict get $device w]u l=[dict get $device l]u ng=1 m=[dict get $device fingers]"
}

proc sizing::fold::deck {context} {
    variable order
    variable supply
    variable steps
    variable op_names
    set factor [dict get $context factor]
    set devices [devices]
    set source [dict get $devices source]
    set cascode [dict get $devices cascode]
    set sink [dict get $devices sink]
    set current [lmap name $order {format %.6g [expr {[dict get $devices $name current] * $factor}]}]
    lassign $current source_current cascode_current sink_current

    set elements [list "Vdd vdd 0 $supply" ""]
    lappend elements "* each device twice: diode-connected at its current, and with the same gate and its drain swept" \
        "Isource_ref gsource 0 $source_current" [instance source_ref gsource gsource vdd vdd $source] \
        "Vsource vdd dsource 0" [instance source dsource gsource vdd vdd $source] ""
    # the fold node starts at a guess, which the control block moves to the source's vdss below the supply
    lappend elements "* the cascode's source sits at the fold node and its well on vdd" \
        "Vfold fold 0 [expr {$supply - 0.15}]" \
        "Icascode_ref gcascode 0 $cascode_current" [instance cascode_ref gcascode gcascode fold vdd $cascode] \
        "Vcascode fold dcascode 0" [instance cascode dcascode gcascode fold vdd $cascode] ""
    lappend elements "* sink" "Isink_ref vdd gsink $sink_current" [instance sink_ref gsink gsink 0 0 $sink] \
        "Vsink dsink 0 0" [instance sink dsink gsink 0 0 $sink]

    set control [list "op" "let fold_level = v(vdd) - @n.xsource_ref.nsg13_lv_pmos\[vdss\]" \
        "alter vfold dc = fold_level" "op" "let fold_level = v(fold)"]
    foreach name $order gate {v(gsource) v(gcascode) v(gsink)} source {v(vdd) v(fold) 0} {
        set prefix "@n.x${name}_ref.n[dict get $devices $name model]"
        lappend control "let id_$name = abs($prefix\[ids\])" "let vgs_$name = abs($source - $gate)" \
            "let gm_$name = abs($prefix\[gm\])" "let vdss_$name = abs($prefix\[vdss\])"
    }
    lappend control "echo [join $op_names] > fold_op.txt" \
        "echo [join [lmap name $op_names {string cat {$&} $name}]] >> fold_op.txt"
    foreach name $order {
        lappend control "dc V$name [join $steps]" "let id = -i(v$name)" "wrdata fold_$name.txt id"
    }
    return [sizing::deck "PAMPA sizing: fold source, cascode and sink, vdsat, VGS and gm at their currents" $elements $control]
}

# |VDS| at which gds, from neighbouring steps, has fallen to FRACTION of its value at VDS = 0
proc sizing::fold::saturation {path fraction} {
    set rows [sizing::table $path {v-sweep id} 3]
    set vds [sizing::column $rows {v-sweep id} v-sweep]
    set id [sizing::column $rows {v-sweep id} id]
    if {[lindex $vds 0] != 0 || ![sizing::rising $vds]} {
        sizing::fail "$path: the sweep does not rise from VDS = 0"
    }
    set middles {}
    set shares {}
    set first ""
    foreach v0 [lrange $vds 0 end-1] v1 [lrange $vds 1 end] i0 [lrange $id 0 end-1] i1 [lrange $id 1 end] {
        set gds [expr {($i1 - $i0) / ($v1 - $v0)}]
        if {$first eq ""} {
            if {$gds <= 0} {
                sizing::fail "$path: no conductance at VDS = 0"
            }
            set first $gds
        }
        lappend middles [expr {($v0 + $v1) / 2}]
        lappend shares [expr {$gds / $first}]
    }
    set crossing [sizing::crossing $middles $shares $fraction]
    if {$crossing eq ""} {
        sizing::fail [format "%s: gds never falls to %g of its value at VDS = 0 (%.3g at %.3g V)" \
            $path $fraction [lindex $shares end] [lindex $vds end]]
    }
    return $crossing
}

proc sizing::fold::read {folder context} {
    variable order
    variable op_names
    variable fraction
    variable supply
    set op [sizing::single_row [file join $folder fold_op.txt] $op_names]
    set devices [devices]
    set figures [dict create]
    foreach name $order {
        set current [expr {[dict get $devices $name current] * [dict get $context factor]}]
        if {abs([dict get $op id_$name] - $current) > 1e-3 * $current} {
            sizing::fail "$folder: the $name carries [dict get $op id_$name] A, not its [format %.4g $current] A"
        }
        dict set figures $name [dict create current $current vgs [dict get $op vgs_$name] gm [dict get $op gm_$name] \
            vdss [dict get $op vdss_$name] swept [saturation [file join $folder fold_$name.txt] $fraction]]
    }
    set ceiling [expr {$supply - [dict get $figures source vdss] - [dict get $figures cascode vdss]}]
    if {abs([dict get $op fold_level] - ($supply - [dict get $figures source vdss])) > 1e-4} {
        sizing::fail "$folder: the fold node sits at [dict get $op fold_level] V, not at $supply V less the source's vdss"
    }
    dict set figures ceiling $ceiling
    dict set figures swept_ceiling [expr {$supply - [dict get $figures source swept] - [dict get $figures cascode swept]}]
    return $figures
}

proc sizing::fold::section {results contexts} {
    variable order
    variable steps
    variable supply
    variable fraction
    set devices [devices]
    set lines {}
    lappend lines "## Fold at $supply V (sweep fold)" ""
    lappend lines "Each device runs twice at its corner's current: once diode-connected, which gives VGS, gm and PSP's saturation voltage vdss, and once with the same gate and its drain swept from 0 to [lindex $steps 1] V, which gives the |VDS| at which gds has fallen to [format %g [expr {$fraction * 100}]]% of its value at VDS = 0. The supply is $supply V at every corner. The cascode's source sits at the fold node, $supply V less the source's vdss, with its n-well on VDD. A mirror's fingers and current are its output's, the reference's times the ratio, and the cascode is both sides of its pair in parallel."
    lappend lines ""
    lappend lines "| Device | Model | W (um) | L (um) | Fingers | ss_hot current (uA) | Sizes from |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {name device} $devices {
        lappend lines "| $name | [dict get $device model] | [dict get $device w] | [dict get $device l] | [dict get $device fingers] | [sizing::micro [dict get $device current]] | [dict get $device origin] |"
    }
    lappend lines ""
    foreach name $order {
        lappend lines "The $name (sweep fold):" ""
        lappend lines "| Corner | Current (uA) | VGS (V) | gm (mS) | vdss (V) | VDS at [format %g [expr {$fraction * 100}]]% of gds(0) (V) |"
        lappend lines "|---|---|---|---|---|---|"
        dict for {corner figures} $results {
            set device [dict get $figures $name]
            lappend lines "| $corner | [sizing::micro [dict get $device current]] | [sizing::volts [dict get $device vgs]] | [sizing::milli [dict get $device gm]] | [sizing::volts [dict get $device vdss]] | [sizing::volts [dict get $device swept]] |"
        }
        lappend lines ""
    }
    lappend lines "The CSA output can rise to $supply V less the vdss of the source and of the cascode before either leaves saturation (sweep fold):" ""
    lappend lines "| Corner | Source vdss (V) | Cascode vdss (V) | Ceiling (V) | Ceiling from the gds points (V) |"
    lappend lines "|---|---|---|---|---|"
    dict for {corner figures} $results {
        lappend lines "| $corner | [sizing::volts [dict get $figures source vdss]] | [sizing::volts [dict get $figures cascode vdss]] | [sizing::volts [dict get $figures ceiling]] | [sizing::volts [dict get $figures swept_ceiling]] |"
    }
    lappend lines ""
    lassign [sizing::extreme $results ceiling least] low low_corner
    lassign [sizing::extreme $results ceiling greatest] high high_corner
    lappend lines [format "The ceiling at %s V is lowest at %s (%s V) and highest at %s (%s V)." \
        $supply $low_corner [sizing::volts $low] $high_corner [sizing::volts $high]]
    lappend lines ""
    return $lines
}
