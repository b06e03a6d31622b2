# make corners: every bench at the locked corners and the crossings, plus the
# stop-phase and reset-phase sweeps, the park margin under mismatch and, on
# the extracted core, the VSWR sweep; the results go to doc/runs/corners.md,
# or to doc/runs/corners_pex.md with the extracted core (make pex)
source [file join [file dirname [info script]] spice.tcl]

set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
set locked {typ slow_hot slow_cold fast_hot}
set crossings {ff_cold ff_hot_low ss_hot_typcap ff_hot_wcscap ss_hot_bcscap}
set extracted [expr {$spice::netlist eq "extracted"}]

# EN 1 ns after a clock edge gives the latest first drive edge, 5 ns the earliest
set runs {}
foreach corner [concat $locked $crossings] {
    lappend runs [list pa $corner] [list wake $corner] [list wake $corner en_delay=5n]
}
lappend runs [list pdown fast_hot] [list pdown ff_hot_low]

# EN falling with CLK stopped before the stop, at the sign-off setting at
# fast_hot, with a longer settle where the predriver rail's hold runs longer
lappend runs [list pdown_clkstop fast_hot]
foreach corner {typ slow_hot slow_cold ff_cold} {
    lappend runs [list pdown_clkstop $corner settle=350n]
}
foreach corner {fast_hot ff_cold} {
    for {set phase 0} {$phase < 8} {incr phase} {
        lappend runs [list wake $corner stop_phase=$phase]
        lappend runs [list reset $corner reset_phase=$phase]
    }
}

# park margin under mismatch, fixed seeds, with the earliest drive edge
foreach corner {typ fast_hot} {
    for {set seed 1} {$seed <= 10} {incr seed} {
        lappend runs [list wake $corner seed=$seed en_delay=5n]
    }
}

# antenna at VSWR 3:1, eight load phases by four stop phases at fast_hot, and
# eight load phases at ff, -40 C, whose worst load phases need not be fast_hot's
if {$extracted} {
    for {set phase 0} {$phase < 360} {incr phase 45} {
        foreach stop {0 2 4 6} {
            lappend runs [list vswr fast_hot load_phase=$phase stop_phase=$stop]
        }
        lappend runs [list vswr ff_cold load_phase=$phase stop_phase=0]
    }
}

# EN gaps of one and two clock periods mid-burst, and the routed sequencer
if {$extracted} {
    foreach corner {fast_hot slow_cold} {
        foreach periods {1 2} {
            lappend runs [list gap $corner gap_periods=$periods]
        }
    }
    lappend runs [list wake typ sequencer=routed] [list reset typ sequencer=routed]
}

# what the ports draw for the datasheet, and slower carrier edges at slow_hot
if {$extracted} {
    foreach corner $locked {
        lappend runs [list ports $corner]
    }
    foreach edge {200p 300p} {
        lappend runs [list pa slow_hot rf_edge=$edge]
    }
}

# a small pool of tclsh workers, one ngspice each
proc start {run} {
    global running
    set script bench.tcl
    set arguments $run
    if {[lsearch -exact $run sequencer=routed] >= 0} {
        set script seq_routed.tcl
        set arguments [lsearch -all -inline -not -exact $run sequencer=routed]
    }
    set channel [open "|[list [info nameofexecutable] [file join $spice::root scripts $script] {*}$arguments] 2>@1"]
    dict set running $channel $run
}
proc run_all {pending} {
    global jobs running results
    set running [dict create]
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
        # a failed run's first line is bench.tcl's error, which names the cause
        set first [lindex [split [string trim $output] \n] 0]
        dict set results $run [expr {$failed ? "FAILED: [expr {$first ne {} ? $first : [string trim $message]}]" : [string trim $output]}]
    }
}
set results [dict create]
run_all $runs

# At each of fast_hot and ff, -40 C, the two load phases whose highest drain
# peak is highest get every stop phase, and the worst of them the reset-phase
# sweep. A failed run counts as the worst.
if {$extracted} {
    set more {}
    foreach corner {fast_hot ff_cold} {
        set peaks [dict create]
        foreach run $runs {
            if {[lindex $run 0] ne "vswr" || [lindex $run 1] ne $corner} continue
            set phase [lindex [split [lindex $run 2] =] 1]
            set text [dict get $results $run]
            set peak [expr {[regexp -line {^vd_peak_v = (\S+)$} $text -> value] ? $value : "Inf"}]
            if {![dict exists $peaks $phase] || $peak > [dict get $peaks $phase]} { dict set peaks $phase $peak }
        }
        set order [lsort -real -decreasing -stride 2 -index 1 $peaks]
        set worst [list [lindex $order 0] [lindex $order 2]]
        foreach phase $worst {
            for {set stop 0} {$stop < 8} {incr stop} {
                set run [list vswr $corner load_phase=$phase stop_phase=$stop]
                if {$run ni $runs} { lappend more $run }
            }
        }
        for {set phase 0} {$phase < 8} {incr phase} {
            lappend more [list reset $corner vswr=3 load_phase=[lindex $worst 0] reset_phase=$phase]
        }
    }
    run_all $more
    lappend runs {*}$more
}

# switch current at each locked corner, with the gate at the on-level of
# that corner's pa run
foreach corner $locked {
    set pa [dict get $results [list pa $corner]]
    if {[string match FAILED* $pa] || ![regexp -line {^g_high = (\S+)$} $pa -> level]} {
        dict set results [list switch_iv $corner] "FAILED: no gate on-level from the pa run at $corner"
        continue
    }
    set run [list switch_iv $corner vg_on=[format %.4g $level]]
    if {[catch {exec [info nameofexecutable] [file join $spice::root scripts bench.tcl] {*}$run 2>@1} output]} {
        dict set results $run "FAILED: [lindex [split $output \n] 0]"
    } else {
        dict set results $run [string trim $output]
    }
}
foreach key [dict keys $results] {
    if {[lindex $key 0] eq "switch_iv"} { lappend runs $key }
}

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
puts $stream "Each row is one run: bench, corner and any changed parameter. A failed run is listed with its error. A run with seed=N takes the kit's mismatch models with that seed, and en_delay=5n launches EN 5 ns after the clock edge instead of 1 ns, for the earliest first drive edge.\n"
puts $stream "| bench | corner | settings | figures |"
puts $stream "|---|---|---|---|"
set methods {}
set margins {}
set failed_wake {}
foreach run $runs {
    set text [dict get $results $run]
    set where [join $run { }]
    if {[string match FAILED* $text]} {
        set figures [string map {| /} [lindex [split $text \n] end]]
        lappend methods "- $where: the run failed (its row gives the error)"
        if {[lindex $run 0] eq "wake"} { lappend failed_wake $where }
    } else {
        set pairs {}
        set method ""
        foreach line [split $text \n] {
            if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
                error "$where printed '$line', which is no figure"
            }
            if {$name eq "operating_point"} {
                set method $value
                continue
            }
            lappend pairs [format "%s %.4g" $name $value]
            if {$name eq "park_margin_mv"} { lappend margins [list $value $where] }
        }
        if {$method eq ""} { error "$where printed no operating_point" }
        set figures [join $pairs ", "]
        lappend methods "- $where: $method"
    }
    puts $stream "| [lindex $run 0] | [lindex $run 1] | [join [lrange $run 2 end] { }] | $figures |"
}

puts $stream "\n## Park margin at the first drive edge\n"
if {[llength $margins]} {
    set sorted [lsort -real -index 0 $margins]
    lassign [lindex $sorted 0] low low_where
    lassign [lindex $sorted end] high high_where
    puts $stream "Over [llength $margins] wake runs the park margin is [format %.1f $low] mV ($low_where) to [format %.1f $high] mV ($high_where), against the window of 20 to 80 mV."
} else {
    puts $stream "No wake run printed a park margin."
}
if {[llength $failed_wake]} {
    puts $stream "These wake runs failed and are not counted: [join $failed_wake {, }]."
}

puts $stream "\n## Operating points\n"
puts $stream "How ngspice found the operating point of each run, from its log. The reader refuses a run that needed the transient fallback.\n"
puts $stream [join $methods \n]
close $stream
puts "wrote $out"
