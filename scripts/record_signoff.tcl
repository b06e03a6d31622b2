# make record: the last signoff run's tables and faults into doc/runs/signoff.md,
# and each configuration's values into doc/runs/signoff_NAME.csv for the datasheet
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff]
set records [file join $root doc runs]
if {[llength $argv] == 2} {
    lassign [lmap path $argv { file normalize $path }] runs records
} elseif {[llength $argv]} {
    error "usage: tclsh scripts/record_signoff.tcl \[SIGNOFF_FOLDER RECORD_FOLDER\]"
}
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[exec git -C $root status --porcelain -- cells benches layout rtl scripts signoff] ne ""}]

proc read_text {path} {
    if {![file readable $path]} { error "no $path: run signoff run on every configuration first" }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# every input read before anything is written, so a missing run leaves the records as they were
set values [dict create]
foreach name {goolark goolark_core} {
    read_text [file join $runs $name report.json]
    read_text [file join $runs $name spec table.md]
    set source [file join $runs $name spec values.csv]
    set text [string trim [read_text $source]]
    if {[lindex [split $text \n] 0] ne "row,where,value,unit,netlist"} {
        error "$source does not begin with signoff's header row,where,value,unit,netlist"
    }
    dict set values $name $text
}

set out [file join $records signoff.md]
set stream [open $out w]
puts $stream "# Recorded sign-off run\n"
puts $stream "Written by scripts/record_signoff.tcl (make record) from `signoff run` on every configuration, run on commit $commit[expr {$dirty ? { with uncommitted changes} : {}}]. Every figure is from ngspice at the locked corners, with pa_core extracted by Magic (capacitance only, make extract) and the rest of the PA as schematic."
foreach name {goolark goolark_core} {
    set folder [file join $runs $name]
    set report [json::json2dict [read_text [file join $folder report.json]]]
    puts $stream "\n## signoff/$name.toml\n"
    puts $stream "Verdict: [dict get $report verdict].\n"
    set checks [dict get $report checks]
    foreach check {drc lvs pex} {
        if {[dict exists $checks $check items]} {
            foreach item [dict get $checks $check items] {
                puts $stream "- $check: [dict get $item status], [string map {| /} [dict get $item text]]"
            }
        }
    }
    puts $stream "\n[string trim [read_text [file join $folder spec table.md]]]"
    if {[dict exists $checks faults items]} {
        puts $stream "\n| fault | status | what the run saw |"
        puts $stream "|---|---|---|"
        foreach item [dict get $checks faults items] {
            puts $stream "| [dict get $item name] | [dict get $item status] | [string map {| /} [dict get $item text]] |"
        }
    }
}
close $stream
puts "wrote $out"

# values.csv as it is, below a line naming the run
foreach name {goolark goolark_core} {
    set copy [file join $records signoff_$name.csv]
    set stream [open $copy w]
    puts $stream "# Written by scripts/record_signoff.tcl (make record) from spec/values.csv of signoff run signoff/$name.toml, run on commit $commit[expr {$dirty ? { with uncommitted changes} : {}}]."
    puts $stream [dict get $values $name]
    close $stream
    puts "wrote $copy"
}
