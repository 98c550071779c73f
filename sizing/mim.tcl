# Sweep mim: the integrator's MIM array alone, by AC

source [file join $sizing::root sizing circuit.tcl]

namespace eval sizing::mim {
    variable capacitor xintegrator_cap
    variable frequency 1e6
}

proc sizing::mim::netlists {context} {
    return [dict create frontend.spice [join [sizing::circuit::lines] \n]]
}

proc sizing::mim::deck {context} {
    variable capacitor
    variable frequency
    set cell [dict get [sizing::circuit::instance [sizing::circuit::lines] csa $capacitor] cell]
    set elements [list "Xci top 0 0 $cell" "Vci top 0 DC 0 AC 1"]
    set control [list "op" {*}[sizing::circuit::law] "destroy all" "ac lin 1 [format %g $frequency] [format %g $frequency]" \
        "let ci = imag(-i(vci)) / (2 * pi * [format %g $frequency])" {*}[sizing::circuit::echo_row mim.txt ci]]
    return [sizing::circuit::deck "PAMPA sizing: the integrator's MIM array alone" \
        [list [file join [dict get $context folder] frontend.spice]] $elements $control]
}

proc sizing::mim::read {folder context} {
    set ci [dict get [sizing::single_row [file join $folder mim.txt] ci] ci]
    if {!($ci > 0)} {
        sizing::fail "$folder/mim.txt: C_i is [format %.4g $ci] F"
    }
    return [dict create ci $ci]
}

proc sizing::mim::section {results contexts} {
    return {}
}
