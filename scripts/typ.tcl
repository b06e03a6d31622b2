# make typ: the whole PA at typical, one drain supply
# tclsh scripts/typ.tcl VDDPA [ALLOW_OUTSIDE]; with --check first it only prints what is wrong with VDDPA
source [file join [file dirname [info script]] spice.tcl]

proc vddpa_problem {value allow_outside} {
    if {![string is double -strict $value]} {
        return "VDDPA=$value is not a voltage: give it in volts, for example VDDPA=0.9"
    }
    if {($value < 0.85 || $value > 0.95) && $allow_outside ne "1"} {
        return "VDDPA=$value is outside the specified 0.85 to 0.95 V: add ALLOW_OUTSIDE=1 to run it anyway"
    }
    return ""
}

set check [expr {[lindex $argv 0] eq "--check"}]
if {$check} { set argv [lrange $argv 1 end] }
lassign $argv vddpa allow_outside
if {$vddpa eq ""} { set vddpa 0.9 }
set problem [vddpa_problem $vddpa $allow_outside]
if {$check} {
    puts $problem
    exit 0
}
if {$problem ne ""} {
    puts stderr $problem
    exit 1
}

set figures [spice::run [file join $spice::root benches pa.sp] typ [dict create vdd $vddpa] -$vddpa]

puts [format "typ, VDDPA %.3g V, [spice::origin]" $vddpa]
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
