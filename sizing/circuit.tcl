# Shared by the sweeps that simulate the whole CSA on its schematic netlist

namespace eval sizing::circuit {
    variable netlist [file join $sizing::root build frontend frontend.spice]
    # bias port currents at ss_hot, which the bench pushes into the ports by the T/R law
    variable bias {ibf 30e-6 ibr 4e-6 ibs 48e-9 ibi 2e-9}
    variable vnw 0.9
    variable detector 5e-12
    # the bench's stand-in for the shaper's Cd
    variable load 1.5e-12
    # the operating point does not always converge at ff_hot without it
    variable nodeset {in 0.72 csa 0.72}
    # sweep rest's nets and the same nets of the channel
    variable rest_nodes {
        in in csa csa copy xdut.xcsa.copy von xdut.xcsa.von vbl xdut.xcsa.vbl fold xdut.xcsa.fold vc xdut.xcsa.vc
    }
    variable options {
        "* the servo's nA currents at -40 C are too small beside the default gmin of 1e-12 S, so ss_cold's operating point has no solution without this"
        ".options gmin=1e-15"
    }
    # 1 ns of charge: 100 ps edges and a 0.9 ns flat top, because 20 ps edges stop the
    # transient at ff_cold
    variable start 10e-9
    variable edge 100e-12
    variable flat 0.9e-9
    # the charge bench's window and time steps
    variable window 170e-9
    variable steps {0.1n 1n}
}

proc sizing::circuit::slurp {path what} {
    if {![file readable $path]} {
        sizing::fail "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        sizing::fail "$what at $path is empty"
    }
    return $text
}

proc sizing::circuit::lines {} {
    variable netlist
    return [split [slurp $netlist "CSA netlist (make schematic)"] \n]
}

# Netlist text

# First and last line index of a subcircuit
proc sizing::circuit::block {lines name} {
    set first -1
    set index -1
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$first < 0} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set first $index
            }
        } elseif {$keyword eq ".subckt"} {
            sizing::fail "subcircuit $name has no .ends before the next .subckt"
        } elseif {$keyword eq ".ends"} {
            return [list $first $index]
        }
    }
    if {$first < 0} {
        sizing::fail "the netlist has no subcircuit $name"
    }
    sizing::fail "subcircuit $name has no .ends"
}

# The subcircuit's instances as name -> {index nodes cell}
proc sizing::circuit::instances {lines name} {
    lassign [block $lines $name] first last
    set found [dict create]
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[string index $line 0] eq "+"} {
            sizing::fail "subcircuit $name continues a line, which the sweeps do not read"
        }
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[string first = [join $words]] >= 0} {
            sizing::fail "instance [lindex $words 0] of $name takes parameters"
        }
        dict set found [string tolower [lindex $words 0]] \
            [dict create index $index nodes [lrange $words 1 end-1] cell [lindex $words end]]
    }
    return $found
}

proc sizing::circuit::instance {lines name instance} {
    set found [instances $lines $name]
    set key [string tolower $instance]
    if {![dict exists $found $key]} {
        sizing::fail "subcircuit $name has no instance $instance"
    }
    return [dict get $found $key]
}

# Every connection of INSTANCE to NODE moved to NEW
proc sizing::circuit::reroute {lines name instance node new} {
    set found [instance $lines $name $instance]
    set nodes {}
    set moved 0
    foreach each [dict get $found nodes] {
        if {[string equal -nocase $each $node]} {
            lappend nodes $new
            incr moved
        } else {
            lappend nodes $each
        }
    }
    if {$moved == 0} {
        sizing::fail "instance $instance of $name is not on $node"
    }
    set index [dict get $found index]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    return [lreplace $lines $index $index [join [list [lindex $words 0] {*}$nodes [lindex $words end]]]]
}

# EXTRA placed just before the subcircuit's .ends
proc sizing::circuit::insert {lines name extra} {
    lassign [block $lines $name] first last
    return [linsert $lines $last {*}$extra]
}

# A copy of one subcircuit under another name, with PORTS added to its port list
proc sizing::circuit::copy {lines name new {ports {}}} {
    lassign [block $lines $name] first last
    set words [regexp -all -inline {\S+} [lindex $lines $first]]
    set copy [list [join [list .subckt $new {*}[lrange $words 2 end] {*}$ports]]]
    lappend copy {*}[lrange $lines $first+1 $last-1] ".ends $new"
    return $copy
}

# Whether NODE is a net of the subcircuit
proc sizing::circuit::has_node {lines name node} {
    lassign [block $lines $name] first last
    foreach line [lrange $lines $first $last-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "*"} continue
        foreach word [lrange $words 1 end] {
            if {[string equal -nocase $word $node]} {
                return 1
            }
        }
    }
    return 0
}

# Deck

# The bench: supplies, bias ports by the T/R law, detector, load, nodesets and the channel. With
# a CONTEXT the nodesets are sweep rest's operating point at its corner, because from in and csa
# alone the operating point of the servo's copy had no solution at ss_cold. Sweep startup keeps
# the plain nodesets, because with these its transients stopped at the first step at ff_cold.
# The bias ports draw from their own supply Vbias, so that VDD carries the channel's pin alone.
# A 0 V source in series with the pin instead left the operating point at tt without a solution.
proc sizing::circuit::drive {{context ""}} {
    variable options
    variable rest_nodes
    variable bias
    variable vnw
    variable detector
    variable load
    variable nodeset
    variable start
    variable edge
    variable flat
    set reference [dict get [sizing::corners] $sizing::sized_at]
    set kelvin [format %.2f [expr {[dict get $reference temp] + 273.15}]]
    set sheet [format %g [sizing::sheet_of $reference]]
    set parameters {}
    dict for {port value} $bias {
        lappend parameters ${port}_hot=[format %g $value]
    }
    set lines [list ".param [join $parameters] vnw=$vnw" "" "* supplies and controls" \
        "VDD vdd 0 {vdd}" "Vbias vdd_bias 0 {vdd}" "Vrst rst 0 0" "Vpor por 0 0" "Vnw vnw 0 {vnw}" "" \
        "* bias ports, T/R law of the beta multiplier"]
    dict for {port value} $bias {
        lappend lines "B$port vdd_bias $port I = ${port}_hot*(temper+273.15)/$kelvin*$sheet/rsh_rppd"
    }
    lappend lines "" "* detector, charge (set per run) and the shaper's stand-in" \
        "Cdet in 0 [format %g $detector]" \
        "Iq 0 in PULSE(0 0 [format %g $start] [format %g $edge] [format %g $edge] [format %g $flat] 1)" \
        "Cd csa 0 [format %g $load]" ""
    set values {}
    if {$context eq ""} {
        dict for {node value} $nodeset {
            lappend values "v($node)=$value"
        }
    } else {
        sizing::load rest
        set levels [rest_levels $context $sizing::rest::names]
        dict for {name node} $rest_nodes {
            lappend values "v($node)=[format %.6g [dict get $levels $name]]"
        }
    }
    lappend lines ".nodeset [join $values]" {*}$options "Xdut in csa vdd 0 rst por vnw [join [dict keys $bias]] frontend"
    return $lines
}

# The operating point of sweep rest at the context's corner, from its run beside this sweep's
proc sizing::circuit::rest_levels {context names} {
    set folder [dict get $context folder]
    set path [file join [file dirname [file dirname $folder]] rest [dict get $context corner] ngspice rest.txt]
    return [sizing::single_row $path $names]
}

# Control lines that set the pulse to CHARGE (coulomb), run one transient over STOP and write
# time and v(csa) to FILE
proc sizing::circuit::transient {charge file {stop ""} {steps ""}} {
    variable window
    variable start
    variable edge
    variable flat
    if {$stop eq ""} {
        set stop $window
    }
    if {$steps eq ""} {
        set steps $sizing::circuit::steps
    }
    set amplitude [format %.6g [expr {$charge / ($flat + $edge)}]]
    return [list "alter @iq\[pulse\] = \[ 0 $amplitude [format %g $start] [format %g $edge] [format %g $edge] [format %g $flat] 1 \]" \
        "tran [lindex $steps 0] [format %g $stop] 0 [lindex $steps 1]" "let csa = v(csa)" "wrdata $file csa"]
}

# Writes law.txt from the plot of the last analysis
proc sizing::circuit::law {} {
    return [list "let celsius = mean(v(law_temp))" "let sheet = mean(v(law_sheet))" \
        "echo temp sheet > law.txt" {echo $&celsius $&sheet >> law.txt}]
}

# A deck of the whole CSA: the copies that the sweep made are included from the run's folder
proc sizing::circuit::deck {title includes elements control} {
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines "" {*}$elements
    lappend lines "" "* temperature and rppd sheet resistance as ngspice sees them" \
        "Blaw_temp law_temp 0 V = temper" "Blaw_sheet law_sheet 0 V = rsh_rppd"
    lappend lines "" ".control" "set numdgt = 10" "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" "" ".end"
    return [join $lines \n]\n
}

# One echo table: NAMES as its header and the vectors of the same names as its one row
proc sizing::circuit::echo_row {file names} {
    return [list "echo [join $names] > $file" "echo [join [lmap name $names {string cat {$&} $name}]] >> $file"]
}

# Waveforms

# Baseline (the operating point at t = 0), lowest level, step and the 10 to 90 % fall time of a
# charge that starts at START, from a wrdata file of time and v(csa) that must reach STOP
proc sizing::circuit::step {path start stop} {
    set rows [sizing::table $path {time csa} 3]
    set times [sizing::column $rows {time csa} time]
    set levels [sizing::column $rows {time csa} csa]
    if {[lindex $times 0] != 0} {
        sizing::fail "$path does not start at t = 0"
    }
    if {[lindex $times end] < $stop - 1e-12} {
        sizing::fail [format "%s: the transient stopped at %.4g ns, before %.4g ns" $path \
            [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    set baseline [lindex $levels 0]
    set lowest [tcl::mathfunc::min {*}$levels]
    set step [expr {$baseline - $lowest}]
    if {$step <= 0} {
        sizing::fail "$path: the CSA does not fall below its baseline"
    }
    set crossings {}
    foreach fraction {0.1 0.9} {
        set level [expr {$baseline - $fraction * $step}]
        set at ""
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $levels 0 end-1] v1 [lrange $levels 1 end] {
            if {$t1 > $start && $v0 > $level && $v1 <= $level} {
                set at [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
                break
            }
        }
        if {$at eq ""} {
            sizing::fail "$path: the CSA never falls through [format %g [expr {$fraction * 100}]]% of its step"
        }
        lappend crossings $at
    }
    lassign $crossings t10 t90
    return [dict create baseline $baseline lowest $lowest step $step rise [expr {$t90 - $t10}]]
}

# mV/fC from a step in V and a charge in C
proc sizing::circuit::sensitivity {step charge} {
    return [expr {$step / $charge * 1e-12}]
}

# Step, rise and sensitivity of CHARGE from its waveform FOLDER/FILE
proc sizing::circuit::charge {folder file charge} {
    variable start
    variable window
    set figures [step [file join $folder $file] $start $window]
    dict set figures charge $charge
    dict set figures sensitivity [sensitivity [dict get $figures step] $charge]
    return $figures
}

# Shared figures

# Devices of one primitive cell as the names of its instances, from the netlist
proc sizing::circuit::devices {lines cell pattern} {
    lassign [block $lines $cell] first last
    set names {}
    foreach line [lrange $lines $first+1 $last-1] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[regexp -nocase "^$pattern\$" $name]} {
            lappend names [string tolower $name]
        }
    }
    if {[llength $names] == 0} {
        sizing::fail "cell $cell has no device named like $pattern"
    }
    return $names
}

# An ngspice expression for the sum of one operating-point value over a cell's devices
proc sizing::circuit::device_sum {lines instance cell pattern kind model value {path xdut.xcsa}} {
    set terms {}
    foreach device [devices $lines $cell $pattern] {
        lappend terms "abs(@$kind.$path.[string tolower $instance].$device.$model\[$value\])"
    }
    return [join $terms " + "]
}
