# pa_seq through the stock OpenROAD flow, with its slacks and routing violations

namespace eval seq_flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    # where the flow leaves its reports, under the run folder
    variable stage_dir ihp-sg13g2/pa_seq/base
}

proc seq_flow::read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Slacks of the paths in one section of a final report, titled as the flow
# titles them ("finish report_checks -path_delay max -scenes slow")
proc seq_flow::section_slacks {text title path} {
    set lines [split $text \n]
    set starts [lsearch -all -exact $lines $title]
    if {[llength $starts] != 1} {
        error "[llength $starts] sections '$title' in $path, expected one"
    }
    set slacks {}
    foreach line [lrange $lines [expr {[lindex $starts 0] + 1}] end] {
        if {[string match "=====*" $line]} break
        if {![regexp {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> value]} continue
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "unparsed slack '$value' in section '$title' of $path"
        }
        lappend slacks $value
    }
    if {![llength $slacks]} { error "no slack in section '$title' of $path" }
    return $slacks
}

# Worst setup and hold slack at each corner: {setup {slow S fast S} hold {...}}
proc seq_flow::corner_slacks {path} {
    variable corners
    set text [read_text $path]
    set found {}
    foreach {check delay} {setup max hold min} {
        foreach corner $corners {
            set title "finish report_checks -path_delay $delay -scenes $corner"
            dict set found $check $corner [tcl::mathfunc::min {*}[section_slacks $text $title $path]]
        }
    }
    return $found
}

# Violations left by the detailed router, from the route step's metrics. An
# antenna repair routes again and adds a value for each pass, so the last one
# is what the layout keeps.
proc seq_flow::route_violations {path} {
    set text [read_text $path]
    set values [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\}\s]+)} $text]
    if {![llength $values]} { error "no detailedroute__route__drc_errors in $path" }
    set count [lindex $values end]
    if {![regexp {^[0-9]+$} $count]} {
        error "unparsed detailedroute__route__drc_errors '$count' in $path"
    }
    return [scan $count %d]
}

# A path as the project names it, from its root where it lies inside
proc seq_flow::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# The three figures and where each came from
proc seq_flow::figures {finish_report route_metrics} {
    set slacks [corner_slacks $finish_report]
    set figures {}
    set sources {}
    foreach {name check} {setup_slack_ns setup hold_slack_ns hold} {
        set values [dict get $slacks $check]
        dict set figures $name [tcl::mathfunc::min {*}[dict values $values]]
        set words [lmap {corner value} $values { string cat "$corner $value ns" }]
        dict set sources $name "[join $words ", "], from [shown $finish_report]"
    }
    dict set figures route_violations [route_violations $route_metrics]
    dict set sources route_violations "detailedroute__route__drc_errors, from [shown $route_metrics]"
    return [list $figures $sources]
}

proc seq_flow::run {} {
    variable root
    variable stage_dir
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }
    set config [file join $root flow pa_seq config.mk]
    set work [file join $root build seq_flow]
    file delete -force $work
    file mkdir $work

    # Flow, from RTL to the finished layout
    # TMPDIR is short because Yosys's abc hangs where it is long.
    set ::env(TMPDIR) /tmp
    set log [file join $work flow.log]
    set start [clock milliseconds]
    set failed [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
            WORK_HOME=$work finish >& $log
    }]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} { error "the flow failed after [format %.0f $seconds] s, see [shown $log]" }
    puts "flow finished in [format %.0f $seconds] s, log in [shown $log]"

    # Figures
    lassign [figures [file join $work reports $stage_dir 6_finish.rpt] \
                 [file join $work logs $stage_dir 5_2_route.json]] figures sources
    dict for {name value} $figures {
        puts "$name: [dict get $sources $name]"
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch seq_flow::run message]} {
        puts stderr "seq_flow: $message"
        exit 1
    }
}
