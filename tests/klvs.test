# klvs.test -- tests for checks/klvs.tcl (the kit KLayout LVS runner).
# Run alone:  tclsh tests/klvs.test     (or from tests/all.tcl)
# Draws the test GDS once with Magic (tests/cases/klvs_nmos.tcl), then runs
# the kit deck a few times (~4 s each).

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::klvs_test {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname $here]
    variable runner [file join $root checks klvs.tcl]
    variable cases  [file join $here cases]
    variable tmp    [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                         klvs_test_[pid]_[clock milliseconds]]
    variable gds    [file join $tmp gds klvs_nmos.gds]
    variable spice  [file join $cases klvs_nmos.spice]
}

# The runner's procs (verdict parsing, netlist conversion) without running it.
source $::klvs_test::runner

proc ::klvs_test::slurp {path} {
    set f [open $path r]; set t [read $f]; close $f; return $t
}
proc ::klvs_test::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# Each test gets its own folder.
proc ::klvs_test::tdir {name} {
    variable tmp
    set d [file join $tmp $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run the runner as the user would; returns {exitcode output}.
proc ::klvs_test::run {cell gds netlist rundir} {
    variable runner
    set tclsh [info nameofexecutable]
    if {[catch {exec $tclsh $runner $cell $gds $netlist $rundir 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            return [list [lindex $ec 2] $out]
        }
        return [list -1 $out]
    }
    return [list 0 $out]
}

# Draw the GDS once for the whole file.
proc ::klvs_test::draw {} {
    variable tmp; variable cases; variable gds
    if {![info exists ::env(PDK_ROOT)]} { return "PDK_ROOT not set" }
    if {[auto_execok magic] eq ""} { return "magic not found" }
    set out [file join $tmp gds]
    file mkdir $out
    set wrap [spit [file join $tmp draw.tcl] \
        "set klvs_outdir [list $out]\nsource [list [file join $cases klvs_nmos.tcl]]\n"]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $wrap >& [file join $tmp magic.log]}
    if {![file isfile $gds] || [file size $gds] == 0} {
        return "magic wrote no GDS (see [file join $tmp magic.log])"
    }
    return ""
}
file mkdir $::klvs_test::tmp
set ::klvs_test::drawerr [::klvs_test::draw]
if {$::klvs_test::drawerr ne ""} {
    puts stderr "klvs.test: cannot draw test GDS: $::klvs_test::drawerr"
}
testConstraint klvsGds [expr {$::klvs_test::drawerr eq ""}]
testConstraint klvsDeck [expr {[info exists ::env(PDK_ROOT)]
    && [file isfile [file join [klvs::deck_dir] run_lvs.py]]
    && [auto_execok klayout] ne ""}]

# ---------------------------------------------------------------------------
# Whole runs against the kit deck.
# ---------------------------------------------------------------------------

test klvs-1.1 {clean nmos matches} -constraints {klvsGds klvsDeck} -body {
    set d [::klvs_test::tdir clean]
    ::klvs_test::run klvs_nmos $::klvs_test::gds $::klvs_test::spice [file join $d run]
} -result {0 {klvs klvs_nmos: match}}

test klvs-1.2 {the input netlist is not changed; the copy is in RUNDIR} -constraints {klvsGds klvsDeck} -body {
    set d [::klvs_test::tdir copy]
    set in [file join $d in.spice]
    file copy $::klvs_test::spice $in
    set before [::klvs_test::slurp $in]
    lassign [::klvs_test::run klvs_nmos $::klvs_test::gds $in [file join $d run]] code
    list $code [expr {[::klvs_test::slurp $in] eq $before}] \
        [file isfile [file join $d run klvs_nmos.lvs.spice]]
} -result {0 1 1}

test klvs-1.3 {netlist with the device W changed fails} -constraints {klvsGds klvsDeck} -body {
    set d [::klvs_test::tdir wchanged]
    set t [::klvs_test::slurp $::klvs_test::spice]
    set n [regsub {w=2u} $t {w=3u} t]
    set nl [::klvs_test::spit [file join $d w3.spice] $t]
    lassign [::klvs_test::run klvs_nmos $::klvs_test::gds $nl [file join $d run]] code out
    list $n $code [string match "klvs klvs_nmos: FAIL netlists don't match*" $out]
} -result {1 1 1}

test klvs-1.4 {netlist with a device added fails} -constraints {klvsGds klvsDeck} -body {
    set d [::klvs_test::tdir added]
    set t [::klvs_test::slurp $::klvs_test::spice]
    regsub {(\.ends)} $t "XM2 D D S B sg13_lv_nmos w=1u l=0.5u ng=1\n\\1" t
    set nl [::klvs_test::spit [file join $d added.spice] $t]
    lassign [::klvs_test::run klvs_nmos $::klvs_test::gds $nl [file join $d run]] code out
    list $code [string match "klvs klvs_nmos: FAIL netlists don't match*" $out]
} -result {1 1}

test klvs-1.5 {missing GDS fails} -body {
    set d [::klvs_test::tdir nogds]
    ::klvs_test::run klvs_nmos [file join $d none.gds] $::klvs_test::spice [file join $d run]
} -match glob -result {1 {klvs klvs_nmos: FAIL GDS not found:*}}

test klvs-1.6 {missing netlist fails} -constraints {klvsGds} -body {
    set d [::klvs_test::tdir nonet]
    ::klvs_test::run klvs_nmos $::klvs_test::gds [file join $d none.spice] [file join $d run]
} -match glob -result {1 {klvs klvs_nmos: FAIL netlist not found:*}}

test klvs-1.7 {empty GDS fails} -body {
    set d [::klvs_test::tdir emptygds]
    set g [::klvs_test::spit [file join $d klvs_nmos.gds] ""]
    ::klvs_test::run klvs_nmos $g $::klvs_test::spice [file join $d run]
} -match glob -result {1 {klvs klvs_nmos: FAIL *}}

test klvs-1.8 {garbled GDS fails (deck crashes)} -constraints {klvsDeck} -body {
    set d [::klvs_test::tdir garbled]
    set g [::klvs_test::spit [file join $d klvs_nmos.gds] \
               "this is not a GDSII stream\n[string repeat \x00\x06\x02 40]"]
    ::klvs_test::run klvs_nmos $g $::klvs_test::spice [file join $d run]
} -match glob -result {1 {klvs klvs_nmos: FAIL *}}

test klvs-1.9 {cut GDS (first half of the real one) fails} -constraints {klvsGds klvsDeck} -body {
    set d [::klvs_test::tdir cutgds]
    set f [open $::klvs_test::gds rb]; set b [read $f]; close $f
    set g [file join $d klvs_nmos.gds]
    set f [open $g wb]; puts -nonewline $f [string range $b 0 [expr {[string length $b]/2}]]; close $f
    ::klvs_test::run klvs_nmos $g $::klvs_test::spice [file join $d run]
} -match glob -result {1 {klvs klvs_nmos: FAIL *}}

test klvs-1.10 {wrong arguments fail with one line} -body {
    ::klvs_test::run klvs_nmos only two {}
} -match glob -result {1 {klvs klvs_nmos: FAIL *}}

# ---------------------------------------------------------------------------
# Verdict parsing on made-up / trimmed deck logs.
# ---------------------------------------------------------------------------

test klvs-2.1 {log with the match line} -body {
    klvs::log_verdict [::klvs_test::slurp [file join $::klvs_test::cases klvs_log_match.txt]]
} -result match

test klvs-2.2 {log with the mismatch line} -body {
    klvs::log_verdict [::klvs_test::slurp [file join $::klvs_test::cases klvs_log_mismatch.txt]]
} -result mismatch

test klvs-2.3 {cut-off log has no verdict} -body {
    klvs::log_verdict [::klvs_test::slurp [file join $::klvs_test::cases klvs_log_cut.txt]]
} -result none

test klvs-2.4 {empty log has no verdict} -body {
    klvs::log_verdict ""
} -result none

test klvs-2.5 {decide: cut-off log fails even with a matching report} -body {
    set db "#%lvsdb-klayout\nZ(\n X(klvs_nmos KLVS_NMOS 1\n )\n)\n"
    klvs::decide [::klvs_test::slurp [file join $::klvs_test::cases klvs_log_cut.txt]] $db klvs_nmos
} -result {0 {deck log has no verdict}}

test klvs-2.6 {decide: match needs the report's cross-reference too} -body {
    set log [::klvs_test::slurp [file join $::klvs_test::cases klvs_log_match.txt]]
    list [klvs::decide $log "#%lvsdb-klayout\nZ(\n X(klvs_nmos KLVS_NMOS 1\n )\n)\n" klvs_nmos] \
         [lindex [klvs::decide $log "#%lvsdb-klayout\nZ(\n X(klvs_nmos KLVS_NMOS X\n )\n)\n" klvs_nmos] 0] \
         [lindex [klvs::decide $log "#%lvsdb-klayout\nJ(\n X(klvs_nmos\n )\n)\n" klvs_nmos] 0] \
         [lindex [klvs::decide $log "" klvs_nmos] 0]
} -result {{1 {}} 0 0 0}

# ---------------------------------------------------------------------------
# Netlist conversion.
# ---------------------------------------------------------------------------

test klvs-3.1 {X-called kit MOS become M, dummies dropped, includes and $ comments removed} -body {
    set in [join {
        {.include /some/models.lib}
        {.subckt c a b vss}
        {XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 $ main}
        {XM2 a b vdd vdd sg13_lv_pmos}
        {+ w=4u l=1u ng=2 m=2}
        {XMD vss vss vss vss sg13_lv_nmos w=1u l=1u ng=1}
        {X3 a b sub1}
        {.ends}
    } \n]
    lassign [klvs::convert_netlist $in] out notes
    list [regexp -all -inline -line {^[^*].*$} $out] [llength $notes]
} -result {{{.subckt c a b vss} {MXM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1} {MXM2 a b vdd vdd sg13_lv_pmos  w=4u l=1u ng=2 m=2} {X3 a b sub1} .ends} 4}

test klvs-3.2 {X-called kit npn13G2 of four nets become Q, other calls stay} -body {
    set in [join {
        {.subckt p ca ba ea sub}
        {XQA1 ca ba ea sub npn13G2 Nx=4 le=0.9u we=0.07u}
        {XQB1 ca ba ea sub npn13g2v Nx=1}
        {XQC1 ca ba ea npn13G2}
        {XQD1 ca ba ea sub npn13G2x Nx=1}
        {.ends}
    } \n]
    lassign [klvs::convert_netlist $in] out notes
    list [regexp -all -inline -line {^[^*].*$} $out] $notes
} -result {{{.subckt p ca ba ea sub} {QXQA1 ca ba ea sub npn13G2 Nx=4 le=0.9u we=0.07u} {QXQB1 ca ba ea sub npn13g2v Nx=1} {XQC1 ca ba ea npn13G2} {XQD1 ca ba ea sub npn13G2x Nx=1} .ends} {{2 X-called npn13G2 made Q elements}}}

test klvs-3.3 {X-called kit poly resistors of three nets become R, dummies dropped, other calls stay} -body {
    set in [join {
        {.subckt s a t1 b sub}
        {XR1 a t1 sub rppd w=0.5u l=4u}
        {XR2 t1 b sub rppd w=0.5u l=4u}
        {XD1 sub sub sub rppd w=0.5u l=4u}
        {XR3 a b rppd w=0.5u l=4u}
        {XR4 a b sub rppdx w=0.5u l=4u}
        {.ends}
    } \n]
    lassign [klvs::convert_netlist $in] out notes
    list [regexp -all -inline -line {^[^*].*$} $out] $notes
} -result {{{.subckt s a t1 b sub} {RXR1 a t1 sub rppd w=0.5u l=4u} {RXR2 t1 b sub rppd w=0.5u l=4u} {XR3 a b rppd w=0.5u l=4u} {XR4 a b sub rppdx w=0.5u l=4u} .ends} {{2 X-called poly resistors made R elements} {1 shorted dummies dropped}}}

test klvs-3.4 {X-called cap_cmim of two nets become C, shorted dummies dropped, other calls stay} -body {
    set in [join {
        {.subckt m t1 b1 dum}
        {XC1 t1 b1 cap_cmim w=5u l=5u}
        {XD1 dum dum cap_cmim w=5u l=5u}
        {XC2 t1 b1 dum cap_cmim w=5u l=5u}
        {XC3 t1 b1 cap_rfcmim w=7u l=7u}
        {.ends}
    } \n]
    lassign [klvs::convert_netlist $in] out notes
    list [regexp -all -inline -line {^[^*].*$} $out] $notes
} -result {{{.subckt m t1 b1 dum} {CXC1 t1 b1 cap_cmim w=5u l=5u} {XC2 t1 b1 dum cap_cmim w=5u l=5u} {XC3 t1 b1 cap_rfcmim w=7u l=7u} .ends} {{1 X-called cap_cmim made C elements} {1 shorted dummy cap_cmim dropped}}}

file delete -force $::klvs_test::tmp
cleanupTests
