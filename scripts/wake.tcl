# make wake: EN steps at one corner, wake-up time and drain stress
source [file join [file dirname [info script]] spice.tcl]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "typ"}]
set figures [spice::run [file join $spice::root benches wake.sp] $corner]

puts "$corner, [spice::origin]"
foreach {name label unit} {
    wake_ns    "wake-up"                 ns
    vd_peak_v  "peak drain voltage"      V
    vdg_peak_v "peak drain-gate voltage" V
    vb_park_v  "park bias VB"            V
    i_park_ua  "park current"            uA
} {
    if {![dict exists $figures $name]} { error "the wake bench printed no $name" }
    puts [format "  %-24s %9.3f %s" $label [dict get $figures $name] $unit]
}
