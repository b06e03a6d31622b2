# model fit and the stepped-supply figures
source [file join $here .. scripts model_fit.tcl]

test model-known {level powers, efficiencies, supplies and envelopes of known signals} {
    check [case model_known] {
        pout_dbm_0 10.0 0.01  pout_dbm_1 13.010 0.01  pout_dbm_2 3.979 0.01  pout_dbm_3 16.021 0.01
        de_pct_0 55.56 0.1  de_pct_1 99.72 0.2  de_pct_2 15.57 0.05  de_pct_3 281.3 0.5
        vddpa_v_0 0.9 0.001  vddpa_v_1 0.95 0.001  vddpa_v_2 0.85 0.001  vddpa_v_3 0.8 0.001
        t_release_ns 63.625 0.01  wake_dbm_4 -120 0.1  wake_dbm_5 6.990 0.05  wake_dbm_6 10.0 0.02
        t_bias_off_ns 160.1 0.01  stop_dbm_9 16.021 0.02  stop_dbm_10 13.010 0.05  stop_dbm_11 -120 0.1
    }
} ok
test model-no-clock {a missing clock stops the measurement} {
    list [catch {case model_no_clock} message] [string match "*no such vector as 'v(clk)'*" $message]
} {1 1}

proc law_points {scale exponent supplies} {
    lmap v $supplies { list $v [expr {$scale * pow($v, $exponent)}] }
}
test model-power-law {exact power law recovered at the reference supply} {
    lassign [model::power_law [law_points 0.02 1.8 {0.95 0.85 0.8}] 0.9] value exponent
    list [near $value [expr {0.02 * pow(0.9, 1.8)}] 1e-9] [near $exponent 1.8 1e-9]
} {ok ok}
test model-power-law-order {the same law from the points in the other order} {
    lassign [model::power_law [law_points 0.02 1.8 {0.8 0.85 0.95}] 0.9] value exponent
    near $exponent 1.8 1e-9
} ok
test model-power-law-one-point {one point cannot fix a power law} {
    catch {model::power_law {{0.9 0.01}} 0.9}
} 1
test model-power-law-garbled {a point that is not a number fails} {
    catch {model::power_law {{0.9 0.01} {0.8 nan?}} 0.9}
} 1

# envelopes sampled at period mid-points from exact curves
proc rise_dbm {start tau count} {
    set values {}
    for {set period 0} {$period < $count} {incr period} {
        set t [expr {($period + 0.5) * $model::tone_ns - $start}]
        set amplitude [expr {$t <= 0 ? 1e-6 : 1.0 - exp(-$t / $tau)}]
        lappend values [expr {20.0 * log10($amplitude) + 10.0}]
    }
    return $values
}
proc fade_dbm {start tau count} {
    set values {}
    for {set period 0} {$period < $count} {incr period} {
        set t [expr {($period + 0.5) * $model::tone_ns - $start}]
        lappend values [expr {$t <= 0 ? 10.0 : 10.0 - 20.0 * $t / $tau / log(10.0)}]
    }
    return $values
}
test model-rise {delay and time constant of a known rise} {
    lassign [model::envelope [rise_dbm 1.0 4.0 20] 10.0 rise] start tau
    list [near $start 1.0 0.15] [near $tau 4.0 0.15]
} {ok ok}
test model-rise-faster {a rise twice as fast gives half the time constant} {
    lassign [model::envelope [rise_dbm 1.0 2.0 20] 10.0 rise] start tau
    near $tau 2.0 0.1
} ok
test model-fade {delay and time constant of a known fade} {
    lassign [model::envelope [fade_dbm 5.0 3.0 36] 10.0 fall] start tau
    list [near $start 5.0 0.15] [near $tau 3.0 0.15]
} {ok ok}
test model-rise-in-one-period {an envelope already settled in its first period gets the shortest time constant} {
    lassign [model::envelope [lrepeat 20 10.0] 10.0 rise] start tau
    near $tau [expr {$model::tone_ns / 10.0}] 1e-9
} ok
test model-rise-never {an envelope that never reaches 1 dB below settled fails} {
    catch {model::envelope [lrepeat 20 5.0] 10.0 rise}
} 1

test model-bench-output {the model bench's figures and curve points are read} {
    set values [model::model_figures "pout_dbm = 12.5\nde_pct = 55.0\nwake_ns = 28.1\ncurve_0 = 0.8 11.0 56.0\nfoo.sv:1: \$finish called at 1 (1ps)"]
    list [dict get $values pout_dbm] [dict get $values curve_0]
} {12.5 {0.8 11.0 56.0}}
test model-bench-unfinished {a model bench that did not finish fails} {
    catch {model::model_figures "pout_dbm = 12.5\nde_pct = 55.0\nwake_ns = 28.1"}
} 1
test model-bench-garbled {an unexpected line from the model bench fails} {
    catch {model::model_figures "pout_dbm = 12.5\nde_pct = x\nwake_ns = 28.1\n\$finish called"}
} 1
