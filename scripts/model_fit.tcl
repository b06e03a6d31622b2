# Real-number model: the stepped-supply transistor run, the fit, and the model in Icarus
source [file join [file dirname [info script]] spice.tcl]

namespace eval model {
    variable root $spice::root
    variable tone_ns [expr {1e3 / 900.0}]
    variable class_e 0.577
    variable load_ohm 15.0
    # level 0 is the corner's own VDDPA and is held out of the fit
    variable fitted_levels {1 2 3}
    variable wake_periods 20
    variable stop_periods 36
}

# Least-squares line through (ln v, ln y): y at v_ref and the exponent
proc model::power_law {points v_ref} {
    set count [llength $points]
    if {$count < 2} { error "a power law needs at least two points, got $count" }
    set sx 0.0
    set sz 0.0
    set sxx 0.0
    set sxz 0.0
    foreach point $points {
        lassign $point v y
        if {![string is double -strict $v] || ![string is double -strict $y] || $v <= 0 || $y <= 0} {
            error "power-law point '$point' is not two positive numbers"
        }
        set x [expr {log($v)}]
        set z [expr {log($y)}]
        set sx [expr {$sx + $x}]
        set sz [expr {$sz + $z}]
        set sxx [expr {$sxx + $x * $x}]
        set sxz [expr {$sxz + $x * $z}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {abs($spread) < 1e-12} { error "power-law points all at one supply" }
    set slope [expr {($count * $sxz - $sx * $sz) / $spread}]
    set intercept [expr {($sz - $slope * $sx) / $count}]
    return [list [expr {exp($intercept + $slope * log($v_ref))}] $slope]
}

# Time (ns from the first period's start) where the amplitude first reaches
# share of the settled amplitude, going up (rise) or down (fall), interpolated
# between period mid-points
proc model::crossing {powers_dbm settled_dbm share direction} {
    variable tone_ns
    set previous ""
    set index 0
    foreach dbm $powers_dbm {
        if {![string is double -strict $dbm]} { error "envelope power '$dbm' is not a number" }
        set amplitude [expr {pow(10.0, ($dbm - $settled_dbm) / 20.0)}]
        set reached [expr {$direction eq "rise" ? $amplitude >= $share : $amplitude <= $share}]
        if {$reached} {
            set time [expr {($index + 0.5) * $tone_ns}]
            if {$previous eq ""} { return $time }
            return [expr {$time - $tone_ns * ($amplitude - $share) / ($amplitude - $previous)}]
        }
        set previous $amplitude
        incr index
    }
    error "the envelope never reaches [format %.3f $share] of its settled amplitude ($direction)"
}

# Delayed exponential through the half-amplitude and 1 dB points:
# rise a = 1 - exp(-(t - t0)/tau), fade a = exp(-(t - t0)/tau)
proc model::envelope {powers_dbm settled_dbm direction} {
    variable tone_ns
    set one_db [expr {pow(10.0, -1.0 / 20.0)}]
    set t_half [crossing $powers_dbm $settled_dbm 0.5 $direction]
    set t_one_db [crossing $powers_dbm $settled_dbm $one_db $direction]

    # Both points in one carrier period is an envelope faster than the
    # per-period powers resolve, so tau is held at a tenth of a period.
    set floor [expr {$tone_ns / 10.0}]
    if {$direction eq "rise"} {
        set tau [expr {max($floor, ($t_one_db - $t_half) / log(0.5 / (1.0 - $one_db)))}]
        set start [expr {$t_half - $tau * log(2.0)}]
    } else {
        set tau [expr {max($floor, ($t_half - $t_one_db) / (log(2.0) + log($one_db)))}]
        set start [expr {$t_half - $tau * log(2.0)}]
    }
    return [list $start $tau]
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} { error "the transistor run printed no $name" }
    return [dict get $figures $name]
}

proc model::series {figures prefix count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [figure $figures ${prefix}_$index]
    }
    return $values
}

# Model parameters from the figures of one stepped run
proc model::parameters {figures corner} {
    variable fitted_levels
    variable class_e
    variable load_ohm
    variable wake_periods
    variable stop_periods
    set v_ref [dict get $corner vdd]

    set pout_points {}
    set de_points {}
    foreach level $fitted_levels {
        set v [figure $figures vddpa_v_$level]
        lappend pout_points [list $v [expr {1e-3 * pow(10.0, [figure $figures pout_dbm_$level] / 10.0)}]]
        lappend de_points [list $v [figure $figures de_pct_$level]]
    }
    lassign [power_law $pout_points $v_ref] pout_ref n_pout
    lassign [power_law $de_points $v_ref] de_ref n_de

    set params [dict create V_REF_V $v_ref T_REF_C [dict get $corner temp] \
        K_POUT [expr {$pout_ref / ($class_e * $v_ref * $v_ref / $load_ohm)}] N_POUT $n_pout \
        DE_REF_PCT $de_ref N_DE $n_de]
    lassign [envelope [series $figures wake_dbm $wake_periods] [figure $figures pout_dbm_0] rise] start tau
    dict set params T_RISE_NS $start
    dict set params TAU_RISE_NS $tau
    if {[dict exists $figures stop_dbm_0]} {
        lassign [envelope [series $figures stop_dbm $stop_periods] [figure $figures pout_dbm_3] fall] start tau
        dict set params T_FADE_NS $start
        dict set params TAU_FADE_NS $tau
    }
    return $params
}

# The model bench's own settings: the corner, the load of the fit and the
# supply levels that the transistor run measured
proc model::bench_settings {figures corner} {
    variable load_ohm
    set vdd [dict get $corner vdd]
    set settings [dict create VDDPA_V $vdd TEMP_C [dict get $corner temp] R_LOAD_OHM $load_ohm]
    foreach level {1 2 3} {
        dict set settings STEP_${level}_V [expr {[figure $figures vddpa_v_$level] - $vdd}]
    }
    return $settings
}

# The stepped run at one corner; overrides may set t_off to add the stop
proc model::transistors {corner folder {overrides {}}} {
    variable root
    return [spice::run_in [file join $root benches model.sp] $corner $overrides $folder]
}

# The model in Icarus with the fitted parameters; settings adds the bench's own
# (VDDPA_V, TEMP_C, T_OFF_NS, sweep)
proc model::icarus {params settings folder} {
    variable root
    file mkdir $folder
    set command [list iverilog -g2012 -grelative-include -o [file join $folder pa_model_tb.vvp]]
    dict for {name value} [dict merge $params $settings] {
        lappend command -Ppa_model_tb.$name=$value
    }
    lappend command [file join $root model pa_model_tb.sv] [file join $root model pa_model.sv] [file join $root rtl pa_seq.sv]
    if {[catch {exec {*}$command 2>@1} message]} { error "iverilog: $message" }
    if {[catch {exec vvp -n [file join $folder pa_model_tb.vvp] 2>@1} output]} { error "vvp: $output" }
    set stream [open [file join $folder model.log] w]
    puts -nonewline $stream $output
    close $stream
    return [model_figures $output]
}

# Figures of the model bench: name = number, and curve_N = vddpa pout de
proc model::model_figures {output} {
    if {![regexp {\$finish called} $output]} { error "the model bench did not finish" }
    set values [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} continue
        if {[regexp {^(curve_\d+) = (\S+) (\S+) (\S+)$} $line -> name v pout de]} {
            dict set values $name [list $v $pout $de]
        } elseif {[regexp {^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            dict set values $name $value
        } else {
            error "the model bench printed '$line'"
        }
    }
    foreach name {pout_dbm de_pct wake_ns} {
        if {![dict exists $values $name]} { error "the model bench printed no $name" }
    }
    return $values
}
