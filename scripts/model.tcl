# Command bench model: one stepped-supply run at signoff's corner, the fit, and
# the model against the transistors at the held-out level
source [file join [file dirname [info script]] model_fit.tcl]

set corner [spice::signoff_corner]
set folder $::env(SIGNOFF_DIR)

set figures [model::transistors $corner [file join $folder transistors]]
set params [model::parameters $figures $corner]
set result [model::icarus $params [model::bench_settings $figures $corner] [file join $folder model]]

set transistor_dbm [model::figure $figures pout_dbm_0]
set model_dbm [dict get $result pout_dbm]
dict for {name value} $params { puts "[string tolower $name] = [format %.5g $value]" }
puts "transistor_pout_dbm = [format %.4f $transistor_dbm]"
puts "pout_dbm = [format %.4f $model_dbm]"
puts "pout_error_db = [format %.4f [expr {abs($model_dbm - $transistor_dbm)}]]"
