# switch current at the on-level
test switch-iv-known {currents at 0.1 and 0.2 V of a known two-slope switch} {
    check [case switch_iv_known] {id_100mv_ma 200 0.5  id_200mv_ma 250 0.5  ron_ohm 0.5 0.002}
} ok
test switch-iv-missing {a drain source of another name stops the measurement} {
    list [catch {case switch_iv_missing} message] [string match "*RHS \"-i(vd)\" invalid*" $message]
} {1 1}
