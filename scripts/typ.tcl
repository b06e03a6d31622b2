# make typ: the whole PA at typical, one drain supply
source [file join [file dirname [info script]] spice.tcl]

set vddpa [expr {[llength $argv] ? [lindex $argv 0] : 0.9}]
set figures [spice::run [file join $spice::root benches pa.sp] typ [dict create vdd $vddpa] -$vddpa]

puts [format "typ, VDDPA %.3g V, schematic" $vddpa]
foreach {name label unit} {
    pout_dbm  Pout                  dBm
    de_pct    "drain efficiency"    %
    pae_pct   PAE                   %
    vd_peak_v "peak drain voltage"  V
    pdc_mw    "DC power"            mW
    hd2_dbc   "second harmonic"     dBc
} {
    if {![dict exists $figures $name]} { error "the pa bench printed no $name" }
    puts [format "  %-20s %8.3f %s" $label [dict get $figures $name] $unit]
}
