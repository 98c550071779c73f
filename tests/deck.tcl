# Runs a bench deck at tt as signoff would, for the bench tests

namespace eval deck {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable models [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
}

# Models, vdd, temperature and cells go after the title line. NETLISTS is a command that
# takes the run folder and returns the cells' netlist files.
proc deck::run {root deck netlists} {
    variable models
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH: the deck cannot be checked"
    }
    if {![file exists [file join $models .spiceinit]]} {
        error "no kit models at $models"
    }
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $tmp deck_[pid]_[clock clicks]]
    file mkdir $dir
    file copy [file join $models .spiceinit] $dir
    # ngspice runs two OpenMP threads unless told otherwise
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $root $deck]]
    set lines [split [read $channel] \n]
    close $channel
    set head [list ".lib cornerMOSlv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" ".param vdd=1.2" ".temp 27"]
    lappend head ".lib cornerCAP.lib cap_typ"
    foreach file [{*}$netlists $dir] {
        lappend head ".include $file"
    }
    set channel [open [file join $dir deck.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    close $channel
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) [file dirname [file dirname [file dirname $models]]]
    set here [pwd]
    cd $dir
    try {
        set code [catch {exec {*}$ngspice -b deck.sp 2>@1} out]
    } finally {
        cd $here
        file delete -force $dir
    }
    if {$code} {
        error "ngspice failed on $deck:\n$out"
    }
    if {[regexp -line -nocase {^\s*(error\M|.*\merror:|.*could not find|.*cannot open|.*no such).*$} $out bad]} {
        error "ngspice reported a problem on $deck: $bad"
    }
    return $out
}
