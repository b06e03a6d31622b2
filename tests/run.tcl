# Measurement tests: known answers, worst-case picks in both orders, garbled input
package require tcltest
namespace import ::tcltest::*
configure -verbose {body error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice.tcl]

proc case {name} {
    return [spice::run [file join $::here cases $name.sp] typ {} -test]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "$value, expected $expected within $tolerance"
}

proc check {figures expected} {
    set report {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend report "$name missing"
            continue
        }
        set verdict [near [dict get $figures $name] $value $tolerance]
        if {$verdict ne "ok"} { lappend report "$name $verdict" }
    }
    return [expr {$report eq {} ? "ok" : [join $report "; "]}]
}

# steady burst
test pa-known {power, efficiency, PAE, harmonics and drain figures of known signals} {
    check [case pa_known] {
        pout_dbm 10.0539 0.01  de_pct 56.25 0.05  pae_pct 38.41 0.05
        pdc_mw 24.0 0.01  ppa_mw 18.0 0.01  pdd_mw 6.0 0.01  hd2_dbc -20.0 0.05  hd3_dbc -26.02 0.05
        vd_peak_v 2.0 0.005  vdg_peak_v 1.5 0.005  vgs_peak_v 0.5 0.005
        vd_turnon_v 1.0 0.02  vd_on_max_v 1.0 0.02  g_high 0.5 0.005
    }
} ok
test pa-unsettled {a supply power that moves across the window stops the measurement} {
    list [catch {case pa_unsettled} message] [string match "*VDDD's power moves by * across the measured window*" $message]
} {1 1}
test pa-turnon {drain at the gate's rising and falling edges kept apart} {
    check [case pa_turnon] {vd_turnon_v 2.0 0.01  vd_on_max_v 0.0 0.01}
} ok
test pa-turnon-lower-first {worst turn-on drain, lower bump first} {
    check [case pa_turnon_a] {vd_turnon_v 1.3 0.01}
} ok
test pa-turnon-higher-first {worst turn-on drain, higher bump first} {
    check [case pa_turnon_b] {vd_turnon_v 1.3 0.01}
} ok
test pa-peak-lower-first {worst drain and gate peaks, lower spike first} {
    check [case pa_peak_a] {vd_peak_v 3.3 0.005  vgs_peak_v 0.7 0.005}
} ok
test pa-peak-higher-first {worst drain and gate peaks, higher spike first} {
    check [case pa_peak_b] {vd_peak_v 3.3 0.005  vgs_peak_v 0.7 0.005}
} ok
test pa-missing-gate {a missing gate net stops the measurement} {
    list [catch {case pa_missing} message] [string match "*RHS \"v(xpa.d) - v(xpa.g)\" invalid*" $message]
} {1 1}

# wake-up
test wake-step-20 {carrier on 20 ns after EN} {
    check [case wake_step] {
        wake_ns 21.111 0.05  vd_peak_v 3.3 0.005  vdg_peak_v 2.8 0.005  vgs_peak_v 1.5 0.005
        i_park_ua 2000 1  vb_park_v 0.6 0.001
    }
} ok
test wake-step-40 {carrier on 40 ns after EN, peaks in the other order} {
    check [case wake_late] {wake_ns 41.111 0.05  vd_peak_v 3.3 0.005  vgs_peak_v 1.5 0.005}
} ok
test wake-already-on {a carrier already on at EN gives no wake-up time} {
    dict exists [case wake_already_on] wake_ns
} 0
test wake-no-enable {EN that never rises stops the measurement} {
    list [catch {case wake_no_en} message] [string match "*measure  t_en_rise  when(WHEN) : out of interval*" $message]
} {1 1}

# park margin at the first drive edge
test park-known {threshold and VB read at DRV_EN's rise} {
    check [case park_known] {vb_drive_v 0.55 0.002  vth_switch_v 0.6 0.002  park_margin_mv 50 1}
} ok
test park-no-drive {DRV_EN that never rises stops the measurement} {
    list [catch {case park_no_drive} message] [string match "*measure  t_drive  when(WHEN) : out of interval*" $message]
} {1 1}

# burst before a reset
test reset-burst {burst power read before RST_N falls, not after} {
    check [case reset_burst] {pout_dbm 10.0 0.02  vd_peak_v 1.0 0.001  vdg_peak_v 0.5 0.001  vgs_peak_v 0.5 0.001}
} ok
test reset-no-fall {RST_N that never falls stops the measurement} {
    list [catch {case reset_no_reset} message] [string match "*measure  t_rst_fall  when(WHEN) : out of interval*" $message]
} {1 1}

# drain stress alone
test stress-no-gate {a missing gate net stops the stress measurement} {
    list [catch {case stress_no_gate} message] [string match "*RHS \"v(xpa.d) - v(xpa.g)\" invalid*" $message]
} {1 1}

# burst and stop into a mismatched antenna
test vswr-stop-higher {drain peaks of the burst and the stop kept apart, stop higher} {
    check [case vswr_stop] {
        vd_burst_v 2.8 0.005  vdg_burst_v 2.4 0.005  vd_stop_v 3.1 0.005
        vd_peak_v 3.1 0.005  vdg_peak_v 2.7 0.005  vgs_peak_v 1.4 0.005
        vth_switch_v 0.6 0.002  vd_conduct_v 0.9 0.005
    }
} ok
test vswr-burst-higher {drain peaks of the burst and the stop kept apart, burst higher} {
    check [case vswr_burst] {vd_burst_v 3.1 0.005  vd_stop_v 2.8 0.005  vd_peak_v 3.1 0.005}
} ok
test vswr-conduct {drain peak while the gate is above the threshold, higher peak with the gate low} {
    check [case vswr_conduct] {
        vd_conduct_v 3.1 0.005  vd_stop_v 3.3 0.005  vd_burst_v 2.5 0.005  vdg_burst_v 2.2 0.005
    }
} ok
test vswr-no-stop {EN that never falls stops the measurement} {
    list [catch {case vswr_no_stop} message] [string match "*measure  t_vswr_off  when(WHEN) : out of interval*" $message]
} {1 1}

# operating point from the ngspice log
proc log_case {name} {
    set stream [open [file join $::here cases $name.log]]
    set log [read $stream]
    close $stream
    return [spice::figures $log $name.log 0]
}
test op-direct {no search in the log: found directly} {
    set figures [log_case op_direct]
    list [dict get $figures operating_point] [dict get $figures idd_off_ua]
} {direct 1.727195e-01}
test op-gmin {dynamic gmin stepping} {
    dict get [log_case op_gmin] operating_point
} {dynamic gmin stepping}
test op-source {failed gmin steps before source stepping are no error} {
    set figures [log_case op_source]
    list [dict get $figures operating_point] [dict get $figures vd_peak_v]
} {{source stepping} 2.573000e+00}
test op-two {two searches reported in their order} {
    dict get [log_case op_two] operating_point
} {dynamic gmin stepping, true gmin stepping}
test op-transient {the transient fallback stops the run} {
    list [catch {log_case op_transient} message] [string match "*transient fallback*" $message]
} {1 1}
test op-unfinished {a search that never ends stops the run} {
    list [catch {log_case op_unfinished} message] [string match "*never ended*" $message]
} {1 1}
test op-no-start {a completed search that never started stops the run} {
    list [catch {log_case op_no_start} message] [string match "*without a search*" $message]
} {1 1}

# power-down
test pdown-known {supply currents of known sources} {
    check [case pdown_known] {idd_off_ua 1.3 0.005  idd_off_vddpa_ua 0.4 0.001  idd_off_vddd_ua 0.9 0.005}
} ok
test pdown-unsettled {a VDDD current that falls across the window stops the measurement} {
    list [catch {case pdown_unsettled} message] [string match "*VDDD's current falls by * across the measured window*" $message]
} {1 1}
test pdown-missing-supply {a missing VDDD source stops the measurement} {
    list [catch {case pdown_missing} message] [string match "*RHS \"-i(vdd)\" invalid*" $message]
} {1 1}

# predriver rail after EN falls with CLK stopped
test clkstop-known {burst power before EN falls, and the rail's last fall after EN with dips in the burst ignored} {
    check [case clkstop_known] {pre_off_ns 60.0 0.2  pout_dbm 10.0 0.02}
} ok
test clkstop-early {a rail that falls before EN stops the measurement} {
    list [catch {case clkstop_early} message] [string match "*the predriver rail fell -40 ns after EN*" $message]
} {1 1}
test clkstop-no-output {a missing RFOUT stops the measurement} {
    list [catch {case clkstop_no_output} message] [string match "*RHS \"v(rfout)*v(rfout)/50\" invalid*" $message]
} {1 1}
test clkstop-no-fall {a rail that never falls stops the measurement} {
    list [catch {case clkstop_no_fall} message] [string match "*measure  t_pre_fall  when(WHEN) : out of interval*" $message]
} {1 1}

# the model, sequencer and datasheet scripts' own tests
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    source $file
}

# tcltest's runner returns normally on failures, so count them here
set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} { exit 1 }
