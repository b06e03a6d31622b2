# make record: the last signoff run's table and faults into doc/runs/signoff.md
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build signoff goolark]
foreach path [list [file join $folder report.json] [file join $folder spec table.md]] {
    if {![file readable $path]} { error "no $path: run signoff run signoff/goolark.toml first" }
}

set stream [open [file join $folder report.json]]
set report [json::json2dict [read $stream]]
close $stream
set stream [open [file join $folder spec table.md]]
set table [string trim [read $stream]]
close $stream

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[exec git -C $root status --porcelain -- cells benches rtl scripts signoff] ne ""}]
set out [file join $root doc runs signoff.md]
set stream [open $out w]
puts $stream "# Recorded sign-off run\n"
puts $stream "Written by scripts/record_signoff.tcl (make record) from `signoff run signoff/goolark.toml`, run on commit $commit[expr {$dirty ? { with uncommitted changes} : {}}]. Verdict: [dict get $report verdict]. Every figure is from the schematic (no layout is drawn yet), simulated by ngspice at the locked corners.\n"
puts $stream $table
puts $stream "\n## Planted faults\n"
puts $stream "| fault | status | what the run saw |"
puts $stream "|---|---|---|"
foreach item [dict get $report checks faults items] {
    puts $stream "| [dict get $item name] | [dict get $item status] | [string map {| /} [dict get $item text]] |"
}
close $stream
puts "wrote $out"
