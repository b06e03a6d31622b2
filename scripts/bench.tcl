# One bench at one corner: tclsh scripts/bench.tcl BENCH CORNER [name=value ...]
source [file join [file dirname [info script]] spice.tcl]

lassign $argv bench corner
set overrides [dict create]
set tag ""
foreach setting [lrange $argv 2 end] {
    lassign [split $setting =] name value
    dict set overrides $name $value
    append tag -$name$value
}
set figures [spice::run [file join $spice::root benches $bench.sp] $corner $overrides $tag]
dict for {name value} $figures { puts "$name = $value" }
