# make corners: every bench at the locked corners and the crossings, plus the
# stop-phase and reset-phase sweeps; the results go to doc/runs/corners.md, or
# to doc/runs/corners_pex.md with the extracted core (make pex)
source [file join [file dirname [info script]] spice.tcl]

set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
set locked {typ slow_hot slow_cold fast_hot}
set crossings {ff_cold ff_hot_low ss_hot_typcap ff_hot_wcscap ss_hot_bcscap}

set runs {}
foreach corner [concat $locked $crossings] {
    lappend runs [list pa $corner] [list wake $corner]
}
lappend runs [list pdown fast_hot] [list pdown ff_hot_low]
foreach corner {fast_hot ff_cold} {
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend runs [list wake $corner stop_phase=$phase]
        lappend runs [list reset $corner reset_phase=$phase]
    }
}

# a small pool of tclsh workers, one ngspice each
set results [dict create]
set pending $runs
set running [dict create]
proc start {run} {
    global running
    set channel [open "|[list [info nameofexecutable] [file join $spice::root scripts bench.tcl] {*}$run] 2>@1"]
    dict set running $channel $run
}
while {[llength $pending] || [dict size $running]} {
    while {[dict size $running] < $jobs && [llength $pending]} {
        start [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    set channel [lindex [dict keys $running] 0]
    set run [dict get $running $channel]
    set output [read $channel]
    set failed [catch {close $channel} message]
    dict unset running $channel
    dict set results $run [expr {$failed ? "FAILED: [string trim $message]" : [string trim $output]}]
}

set extracted [expr {$spice::netlist eq "extracted"}]
set out [file join $spice::root doc runs [expr {$extracted ? "corners_pex.md" : "corners.md"}]]
file mkdir [file dirname $out]
set stream [open $out w]
puts $stream "# Corner and crossing runs[expr {$extracted ? {, extracted core} : {}}]\n"
set commit [string trim [exec git -C $spice::root rev-parse --short HEAD]]
set dirty [expr {[exec git -C $spice::root status --porcelain -- cells benches rtl scripts layout] ne ""}]
if {$extracted} {
    set origin "the extracted core (build/gds/pa_core.gds, Magic, capacitance only) with the rest of the PA as schematic"
    set target "make pex"
} else {
    set origin "the schematic"
    set target "make corners"
}
puts $stream "Written by scripts/corners.tcl ($target) on commit $commit[expr {$dirty ? { with uncommitted changes} : {}}]. Every figure is from $origin, simulated by ngspice."
puts $stream "Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error.\n"
puts $stream "| bench | corner | settings | figures |"
puts $stream "|---|---|---|---|"
foreach run $runs {
    set text [dict get $results $run]
    if {[string match FAILED* $text]} {
        set figures [string map {| /} [lindex [split $text \n] end]]
    } else {
        set figures [join [lmap line [split $text \n] {
            lassign [split $line =] name value
            format "%s %.4g" [string trim $name] [string trim $value]
        }] ", "]
    }
    puts $stream "| [lindex $run 0] | [lindex $run 1] | [join [lrange $run 2 end] { }] | $figures |"
}
close $stream
puts "wrote $out"
