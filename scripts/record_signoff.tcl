# make record: the last signoff run's tables and faults into doc/runs/signoff.md
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[exec git -C $root status --porcelain -- cells benches layout rtl scripts signoff] ne ""}]

proc read_text {path} {
    if {![file readable $path]} { error "no $path: run signoff run on every configuration first" }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

set out [file join $root doc runs signoff.md]
set stream [open $out w]
puts $stream "# Recorded sign-off run\n"
puts $stream "Written by scripts/record_signoff.tcl (make record) from `signoff run` on every configuration, run on commit $commit[expr {$dirty ? { with uncommitted changes} : {}}]. Every figure is from ngspice at the locked corners, with pa_core extracted by Magic (capacitance only, make extract) and the rest of the PA as schematic."
foreach name {goolark goolark_core} {
    set folder [file join $root build signoff $name]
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
