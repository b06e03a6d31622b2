# Magic entry of make layout: draws LAYOUT_CELL (default pa_core) with the cells it places, writes LAYOUT_GDS
set here [file dirname [file normalize [info script]]]
set top [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "pa_core"}]
set gds $env(LAYOUT_GDS)

drc off
random seed 1
units microns

set needs {
    pa_drvout   {pa_drvout}
    pa_switch   {pa_switch}
    pa_bias_ref {pa_bias_ref}
    pa_bias     {pa_bias_ref pa_bias}
    pa_core     {pa_drvout pa_switch pa_bias_ref pa_bias pa_core}
}
foreach cell [dict get $needs $top] {
    source [file join $here $cell.tcl]
}

load $top
select top cell
expand
gds write $gds

# LEF abstract: pins on their metal, everything else one obstruction per layer
if {[info exists env(LAYOUT_LEF)]} {
    lef write $env(LAYOUT_LEF) -hide
}
quit -noprompt
