# One bench on the extracted core with the routed sequencer: tclsh scripts/seq_routed.tcl BENCH CORNER [name=value ...]
source [file join [file dirname [info script]] spice.tcl]

# Runs into its own folder, beside the runs of the mapped sequencer
proc seq_routed_run {bench corner_name overrides tag} {
    set root $spice::root
    set core [file join $root build pex pa_core.spice]
    set sequencer build/pa_seq/pa_seq_routed.spice
    foreach {path step} [list $core "make extract" [file join $root $sequencer] "make seq_flow seq_routed"] {
        if {![file readable $path]} { error "cannot read $path: run $step first" }
    }
    set corners [spice::corners]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name; there are [dict keys $corners]"
    }
    set corner [dict get $corners $corner_name]
    dict set corner core $core
    dict set corner sequencer $sequencer
    set folder [file join $root build run $bench-$corner_name$tag-pex-routed]
    file delete -force $folder
    return [spice::run_in [file join $root benches $bench.sp] $corner $overrides $folder]
}

lassign $argv bench corner
if {$bench eq "" || $corner eq ""} {
    puts stderr "usage: tclsh scripts/seq_routed.tcl BENCH CORNER \[name=value ...\]"
    exit 1
}
set overrides [dict create]
set tag ""
foreach setting [lrange $argv 2 end] {
    lassign [split $setting =] name value
    dict set overrides $name $value
    append tag -$name$value
}
set figures [seq_routed_run $bench $corner $overrides $tag]
dict for {name value} $figures { puts "$name = $value" }
