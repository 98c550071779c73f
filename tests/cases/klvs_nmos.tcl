# Magic script: draw one sg13_lv_nmos (W=2u, L=0.5u, with a substrate guard
# ring) using Magic's own device generator, label its four terminals on metal1
# as ports D G S B, flatten it into cell klvs_nmos and write klvs_nmos.gds.
#
# The output folder comes from the Tcl variable klvs_outdir (set it in a
# wrapper that sources this file) or, failing that, from $env(KLVS_OUTDIR).
# Run:
#   magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc wrapper.tcl
if {![info exists klvs_outdir]} {
    if {[info exists ::env(KLVS_OUTDIR)]} {
        set klvs_outdir $::env(KLVS_OUTDIR)
    } else {
        puts stderr "klvs_nmos.tcl: set klvs_outdir or KLVS_OUTDIR"
        quit -noprompt
    }
}
units microns
load klvs_nmos_draw -silent
box 0 0 0 0
set p [sg13g2::sg13_lv_nmos_defaults]
dict set p w 2.0
dict set p l 0.5
dict set p guard 1
set inst [magic::gencell_create sg13_lv_nmos sg13g2 $p]

# Offset of the device subcell inside the top cell.
select cell $inst
set tbb [box values]
set child [lindex [cellname list children klvs_nmos_draw] 0]
load $child -silent
select top cell
set cbb [box values]
set dx [expr {[lindex $tbb 0] - [lindex $cbb 0]}]
set dy [expr {[lindex $tbb 1] - [lindex $cbb 1]}]

# Terminal positions from the subcell's own port labels.
set pos [dict create]
foreach n {D G S B} {
    findlabel $n
    set b [box values]
    dict set pos $n [list [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]]
}

# Drop the subcell's own labels (they would come out of the flatten as
# "inst.D" text next to ours); the top-cell labels below replace them.
select top cell
erase labels
load klvs_nmos_draw -silent
set idx 0
foreach n {D G S B} {
    lassign [dict get $pos $n] x y
    # A small metal1 patch over the terminal's own contact metal, so the
    # label sits on metal1 in the top cell (not on space).
    box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    paint metal1
    label $n c metal1
    port make [incr idx]
}

select top cell
flatten klvs_nmos
load klvs_nmos -silent
gds write [file join $klvs_outdir klvs_nmos.gds]
quit -noprompt
