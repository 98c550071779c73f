# klvs.tcl -- run the IHP SG13G2 kit's KLayout LVS deck on one cell.
#
#   tclsh checks/klvs.tcl CELL GDS NETLIST RUNDIR
#
# Prints exactly one line and exits 0 only on a match:
#   klvs CELL: match
#   klvs CELL: FAIL <reason>          (exit 1)
#
# The verdict is read from the deck's own outputs, never from the absence of
# an error: the deck log (RUNDIR/CELL.log) must hold the deck's line
# "Congratulations! Netlists match." and no "Netlists don't match", AND the
# cross-reference of the .lvsdb report (RUNDIR/CELL.lvsdb) must give the
# top circuit the status "1" (match) or "W" (match with warnings).
# run_lvs.py itself exits 0 on a mismatch, so its exit code only tells a
# crash apart; it is not taken as a verdict.
#
# The input netlist is never changed.  A converted copy RUNDIR/CELL.lvs.spice
# is what the deck reads (see klvs::convert_netlist for why):
#   - "+" continuation lines joined, inline "$ ..." comments removed
#     (the kit reader fails on "M ... $ comment": "'M' element must have
#     four nodes");
#   - ".include"/".lib" lines commented out (the deck tries to open them and
#     a model file is neither needed nor readable as a netlist);
#   - kit MOS devices written as subcircuit calls ("XM1 d g s b sg13_lv_nmos
#     ...") become M elements ("MXM1 ...") because the kit reader only builds
#     MOS devices from M lines; as X calls they never match;
#   - kit npn13G2 devices written as subcircuit calls become Q elements
#     ("QXQ1 c b e sub npn13G2 Nx=4"), for the same reason;
#   - kit poly resistors (rppd, rsil, rhigh) written as subcircuit calls
#     become R elements ("RXR1 a b sub rppd w=0.5u l=4u"), for the same reason;
#   - kit cap_cmim written as subcircuit calls become C elements
#     ("CXC1 t1 b1 cap_cmim w=5u l=5u");
#   - MOS devices whose four terminals are one net (shorted dummies), poly
#     resistors whose three are, and cap_cmim with both plates on one net
#     are dropped: the deck's netlist simplification drops them on the layout
#     side but keeps them on the schematic side, so they would never match.
# w, l, m and ng are left as written (the kit reader uses w*m as total W and
# ignores ng).
#
# The deck run has no time limit: run_lvs.py offers no limit by count, and
# the project sets none by seconds.  Tool: $PYTHON_EXE (default
# /opt/eda/bin/python3, which must import the klayout module) and the
# `klayout` binary on PATH (run_lvs.py calls `klayout -b`).

namespace eval klvs {
    variable deckdir {}
}

proc klvs::deck_dir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return ""
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs]
}

# ---------------------------------------------------------------------------
# Verdict parsing (pure functions on text, so the tests can call them).
# ---------------------------------------------------------------------------

# Verdict from the deck's log text: "match", "mismatch" or "none".
proc klvs::log_verdict {text} {
    set ok  [regexp -line {INFO : Congratulations! Netlists match\.\s*$} $text]
    set bad [regexp -line {ERROR : Netlists don't match} $text]
    if {$bad} { return mismatch }
    if {$ok}  { return match }
    return none
}

# Status of circuit CELL in the cross-reference of an .lvsdb report (KLayout
# short or long format): "1"/"W" match, "X" mismatch, "0" no match,
# "S" skipped, "" if the report has no cross-reference for the cell.
proc klvs::lvsdb_status {text cell} {
    # Short format:  Z( X(layoutname schematicname status ...
    # Long format:   xref( circuit(layoutname schematicname match ...
    set map {match 1 warning W mismatch X nomatch 0 skipped S}
    set re_cell [klvs::re_quote $cell]
    # Only look inside the cross-reference section (top-level Z( or xref( ).
    if {![regexp -line -indices {^(Z|xref)\($} $text idx]} {
        return ""
    }
    set text [string range $text [lindex $idx 0] end]
    if {[regexp -nocase -line "^\\s*X\\($re_cell\\s+(\\S+)\\s+(\\S+)" $text -> sch st]} {
        if {$sch eq "()"} { return 0 }
        return [string trimright $st ")"]
    }
    if {[regexp -nocase -line "^\\s*circuit\\($re_cell\\s+(\\S+)\\s+(\\w+)" $text -> sch st]} {
        if {$sch eq "()"} { return 0 }
        if {[dict exists $map $st]} { return [dict get $map $st] }
        return $st
    }
    return ""
}

proc klvs::re_quote {s} {
    regsub -all {[][\\.^$*+?(){}|]} $s {\\&} s
    return $s
}

# Combined decision.  Returns {1 ""} on a match, {0 reason} otherwise.
proc klvs::decide {logtext lvsdbtext cell} {
    set lv [klvs::log_verdict $logtext]
    if {$lv eq "none"} {
        return [list 0 "deck log has no verdict"]
    }
    if {$lv eq "mismatch"} {
        return [list 0 "netlists don't match"]
    }
    set st [klvs::lvsdb_status $lvsdbtext $cell]
    switch -- $st {
        1 - W { return [list 1 ""] }
        ""    { return [list 0 "report has no cross-reference for $cell"] }
        default {
            return [list 0 "log says match but report status of $cell is '$st'"]
        }
    }
}

# ---------------------------------------------------------------------------
# Netlist conversion.  Returns {text notes}.
# ---------------------------------------------------------------------------

proc klvs::convert_netlist {text} {
    set notes {}
    # Join continuation lines.
    set lines {}
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        if {[regexp {^\s*\+(.*)$} $raw -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $raw
        }
    }
    set out {}
    set nx 0; set nq 0; set nr 0; set nc 0; set ncapdummy 0; set ndummy 0; set ninc 0; set ndollar 0
    foreach line $lines {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} {
            lappend out $line
            continue
        }
        # Inline "$ comment" (keep the reader's own "$[model]" / "$SUB=").
        if {[regexp -indices {\s\$(?!\[|SUB=)} $line idx]} {
            set line [string range $line 0 [lindex $idx 0]-1]
            set t [string trim $line]
            incr ndollar
        }
        if {[regexp -nocase {^\.(include|inc|lib|endl)\M} $t]} {
            lappend out "* klvs: dropped: $t"
            incr ninc
            continue
        }
        set first [string toupper [string index $t 0]]
        if {$first eq "X" || $first eq "M"} {
            set toks [regexp -all -inline {\S+} $t]
            set pos {}
            foreach tok [lrange $toks 1 end] {
                if {[string first "=" $tok] >= 0} break
                lappend pos $tok
            }
            set model [lindex $pos end]
            set nets [lrange $pos 0 end-1]
            if {[regexp -nocase {^sg13_\w*(nmos|pmos)\w*$} $model]
                    && [llength $nets] == 4} {
                if {[llength [lsort -unique $nets]] == 1} {
                    lappend out "* klvs: dropped shorted dummy: $t"
                    incr ndummy
                    continue
                }
                if {$first eq "X"} {
                    set t "M$t"
                    incr nx
                }
                lappend out $t
                continue
            }
            # the reader builds bipolar devices from Q lines only
            if {[regexp -nocase {^npn13g2[lv]?$} $model] && [llength $nets] == 4 && $first eq "X"} {
                lappend out "Q$t"
                incr nq
                continue
            }
            # poly resistors likewise come from R lines only, and the deck drops those whose three
            # terminals are one net (dummies) from the layout side
            if {[regexp -nocase {^(rppd|rsil|rhigh)$} $model] && [llength $nets] == 3 && $first eq "X"} {
                if {[llength [lsort -unique $nets]] == 1} {
                    lappend out "* klvs: dropped shorted dummy: $t"
                    incr ndummy
                    continue
                }
                lappend out "R$t"
                incr nr
                continue
            }
            # and MIM capacitors from C lines, dropping shorted ones as it does in the layout
            if {[string equal -nocase $model cap_cmim] && [llength $nets] == 2 && $first eq "X"} {
                if {[lindex $nets 0] eq [lindex $nets 1]} {
                    lappend out "* klvs: dropped shorted dummy: $t"
                    incr ncapdummy
                    continue
                }
                lappend out "C$t"
                incr nc
                continue
            }
        }
        lappend out $line
    }
    if {$nx}      { lappend notes "$nx X-called MOS made M elements" }
    if {$nq}      { lappend notes "$nq X-called npn13G2 made Q elements" }
    if {$nr}      { lappend notes "$nr X-called poly resistors made R elements" }
    if {$nc}      { lappend notes "$nc X-called cap_cmim made C elements" }
    if {$ncapdummy} { lappend notes "$ncapdummy shorted dummy cap_cmim dropped" }
    if {$ndummy}  { lappend notes "$ndummy shorted dummies dropped" }
    if {$ninc}    { lappend notes "$ninc .include/.lib lines dropped" }
    if {$ndollar} { lappend notes "$ndollar inline \$ comments removed" }
    return [list [join $out "\n"] $notes]
}

# ---------------------------------------------------------------------------
# Running the deck.
# ---------------------------------------------------------------------------

proc klvs::find_python {} {
    # $PYTHON_EXE if set (no silent fallback when it is wrong), else the
    # project's /opt/eda/bin/python3.
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set cands [list $::env(PYTHON_EXE)]
    } else {
        set cands [list /opt/eda/bin/python3]
    }
    foreach p $cands {
        if {[file executable $p]} { return $p }
        set q [auto_execok $p]
        if {$q ne ""} { return [lindex $q 0] }
    }
    return ""
}

# Run cmd (a list) with all output into outfile.
# Returns {status code}: status is "exit" or "error".
proc klvs::run_logged {cmd outfile} {
    if {[catch {exec {*}$cmd > $outfile 2>@1} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { return [list exit [lindex $ec 2]] }
            CHILDKILLED { return [list exit "killed [lindex $ec 2]"] }
            default     { return [list error [lindex [split $msg \n] 0]] }
        }
    }
    return [list exit 0]
}

proc klvs::readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# Returns {ok reason}.
proc klvs::check {cell gds netlist rundir} {
    if {$cell eq "" || ![regexp {^[A-Za-z0-9_][A-Za-z0-9_$-]*$} $cell]} {
        return [list 0 "bad cell name '$cell'"]
    }
    if {![file isfile $gds]}     { return [list 0 "GDS not found: $gds"] }
    if {[file size $gds] == 0}   { return [list 0 "GDS is empty: $gds"] }
    if {![file isfile $netlist]} { return [list 0 "netlist not found: $netlist"] }
    set deck [klvs::deck_dir]
    set runlvs [file join $deck run_lvs.py]
    if {$deck eq "" || ![file isfile $runlvs]} {
        return [list 0 "kit LVS deck not found (PDK_ROOT?): $runlvs"]
    }
    set py [klvs::find_python]
    if {$py eq ""} { return [list 0 "python not found (PYTHON_EXE)"] }
    if {[auto_execok klayout] eq ""} { return [list 0 "klayout not found on PATH"] }

    if {[catch {file mkdir $rundir} err]} {
        return [list 0 "cannot make RUNDIR: $err"]
    }
    set rundir [file normalize $rundir]
    # Never read a verdict left by an earlier run.
    foreach f [list $cell.gds $cell.log $cell.lvsdb ${cell}_extracted.cir \
                   $cell.lvs.spice klvs_deck.out] {
        file delete -force [file join $rundir $f]
    }
    foreach f [glob -nocomplain -directory $rundir lvs_run_*.log] {
        file delete -force $f
    }

    # The deck names its outputs after the layout file: give it CELL.gds.
    set lay [file join $rundir $cell.gds]
    if {[catch {file link -symbolic $lay [file normalize $gds]}]} {
        if {[catch {file copy -force $gds $lay} err]} {
            return [list 0 "cannot stage GDS: $err"]
        }
    }

    if {[catch {klvs::readfile $netlist} ntext]} {
        return [list 0 "cannot read netlist: $ntext"]
    }
    lassign [klvs::convert_netlist $ntext] ctext notes
    set cnet [file join $rundir $cell.lvs.spice]
    set f [open $cnet w]
    puts $f "* klvs: converted copy of [file normalize $netlist]"
    foreach n $notes { puts $f "* klvs: $n" }
    puts $f $ctext
    close $f

    set cmd [list $py $runlvs --layout=$lay --netlist=$cnet --run_dir=$rundir \
                 --topcell=$cell --run_mode=deep]
    set deckout [file join $rundir klvs_deck.out]
    lassign [klvs::run_logged $cmd $deckout] status code
    if {$status eq "error"} {
        return [list 0 "cannot start deck: $code"]
    }
    if {$code ne "0"} {
        return [list 0 "deck exited $code (see $deckout)"]
    }
    set log [file join $rundir $cell.log]
    set db  [file join $rundir $cell.lvsdb]
    if {![file isfile $log]} { return [list 0 "deck wrote no log ($log)"] }
    if {![file isfile $db]}  { return [list 0 "deck wrote no report ($db)"] }
    lassign [klvs::decide [klvs::readfile $log] [klvs::readfile $db] $cell] ok why
    if {!$ok} { return [list 0 "$why (see $log)"] }
    return [list 1 ""]
}

proc klvs::main {argv} {
    if {[llength $argv] != 4} {
        puts "klvs [lindex $argv 0]: FAIL usage: tclsh klvs.tcl CELL GDS NETLIST RUNDIR"
        return 1
    }
    lassign $argv cell gds netlist rundir
    if {[catch {klvs::check $cell $gds $netlist $rundir} res]} {
        set res [list 0 "runner error: [lindex [split $res \n] 0]"]
    }
    lassign $res ok why
    if {$ok} {
        puts "klvs $cell: match"
        return 0
    }
    puts "klvs $cell: FAIL [lindex [split $why \n] 0]"
    return 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [klvs::main $::argv]
}
