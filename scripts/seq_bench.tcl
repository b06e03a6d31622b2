# Sequencer bench and reset test in Icarus: tclsh scripts/seq_bench.tcl, from the project root

namespace eval seq_bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join build seq_bench]
    variable sources [list [file join model pa_model.sv] [file join rtl pa_seq.sv]]

    # bench, SETTLE_EDGES, seed, plusargs
    variable runs {
        {seq_tb       1 1 {+bursts=400}}
        {seq_tb       2 2 {+bursts=400}}
        {seq_reset_tb 1 1 {}}
        {seq_reset_tb 2 2 {}}
    }
}

# The figures of the one SUMMARY line of a bench log. A missing, repeated or
# garbled line is an error, and so is a run that checked nothing or whose
# FAIL lines disagree with its failure count.
proc seq_bench::summary {log} {
    set lines [regexp -all -inline -line {^SUMMARY\M.*$} $log]
    if {[llength $lines] == 0} { error "no SUMMARY line" }
    if {[llength $lines] > 1} { error "[llength $lines] SUMMARY lines" }

    set figures [dict create]
    foreach field [lrange [split [string trim [lindex $lines 0]]] 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
            error "garbled SUMMARY field '$field'"
        }
        if {[dict exists $figures $key]} { error "SUMMARY gives $key twice" }
        dict set figures $key $value
    }
    foreach key {bench bursts checks failures} {
        if {![dict exists $figures $key]} { error "SUMMARY without $key" }
    }
    foreach key {bursts checks failures} {
        if {![string is digit -strict [dict get $figures $key]]} {
            error "SUMMARY $key is not a count: '[dict get $figures $key]'"
        }
    }
    if {[dict get $figures bursts] == 0 || [dict get $figures checks] == 0} {
        error "the bench checked nothing ([dict get $figures bursts] bursts, [dict get $figures checks] checks)"
    }

    set listed [llength [regexp -all -inline -line {^FAIL\M.*$} $log]]
    if {$listed != [dict get $figures failures]} {
        error "SUMMARY counts [dict get $figures failures] failures, the log lists $listed"
    }
    return $figures
}

# Failures summed over bench logs; any unreadable log is an error
proc seq_bench::total {logs} {
    set failures 0
    foreach log $logs {
        incr failures [dict get [summary $log] failures]
    }
    return $failures
}

proc seq_bench::read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Compiles and runs one bench, returns its log text
proc seq_bench::run {bench settle seed plusargs} {
    variable folder
    variable sources
    set name ${bench}_settle$settle
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]

    set source [file join benches seq $bench.sv]
    if {[catch {exec iverilog -g2012 -grelative-include -P $bench.SETTLE_EDGES=$settle -s $bench -o $program \
                    $source {*}$sources 2>@1} message]} {
        error "iverilog failed for $name: $message"
    }

    # vvp's exit status is its own; every message goes into the log
    if {[catch {exec vvp -n $program +seed=$seed {*}$plusargs >& $log}]} {
        error "vvp failed for $name (see $log)"
    }
    set text [read_file $log]
    if {[catch {summary $text} message]} {
        error "$name: $message (see $log)"
    }
    return $text
}

proc seq_bench::main {} {
    variable root
    variable folder
    variable runs
    cd $root
    file delete -force $folder
    file mkdir $folder

    set logs {}
    foreach entry $runs {
        lassign $entry bench settle seed plusargs
        set log [run $bench $settle $seed $plusargs]
        lappend logs $log
        set figures [summary $log]
        puts [format "%s, SETTLE_EDGES %d, seed %d: %d bursts, %d checks, %d failures" \
                  $bench $settle $seed [dict get $figures bursts] [dict get $figures checks] \
                  [dict get $figures failures]]
        if {[regexp -line {^FAIL\M.*$} $log first]} { puts "  first: $first" }
    }
    puts "failures = [total $logs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch seq_bench::main message]} {
        puts stderr "seq_bench: $message"
        exit 1
    }
}
