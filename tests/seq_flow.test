# Reader of the stock flow's reports for pa_seq
source [file join $here .. scripts seq_flow.tcl]

proc flow_case {name} {
    set folder [file join $::here cases seq_flow_$name]
    lindex [seq_flow::figures [file join $folder 6_finish.rpt] [file join $folder 5_2_route.json]] 0
}

proc flow_fails {script pattern} {
    list [catch {uplevel 1 $script} message] [string match $pattern $message]
}

# figures
test seq-flow-known {slacks of both corners and the routing count of a clean run} {
    flow_case known
} {setup_slack_ns 0.8080 hold_slack_ns 0.1294 route_violations 0}
test seq-flow-slow-worse {worst slacks picked at slow, a violated setup kept negative} {
    flow_case slow_worse
} {setup_slack_ns -0.2500 hold_slack_ns 0.0500 route_violations 0}
test seq-flow-fast-worse {worst slacks picked at fast, the last routing pass counted} {
    flow_case fast_worse
} {setup_slack_ns 0.6000 hold_slack_ns -0.0300 route_violations 3}
test seq-flow-sources {each figure names its report and the corners' values} {
    set folder [file join $here cases seq_flow_slow_worse]
    set sources [lindex [seq_flow::figures [file join $folder 6_finish.rpt] [file join $folder 5_2_route.json]] 1]
    list [string match "slow -0.2500 ns, fast 0.8000 ns, from */6_finish.rpt" [dict get $sources setup_slack_ns]] \
        [string match "*from */5_2_route.json" [dict get $sources route_violations]]
} {1 1}

# reports that can't be read
test seq-flow-no-report {a missing final report stops the reader} {
    flow_fails {flow_case no_report} "no report *6_finish.rpt"
} {1 1}
test seq-flow-no-section {a corner's section missing from the report stops the reader} {
    flow_fails {flow_case no_section} "0 sections 'finish report_checks -path_delay min -scenes fast' *"
} {1 1}
test seq-flow-no-paths {a section without a path stops the reader} {
    flow_fails {flow_case no_paths} "no slack in section 'finish report_checks -path_delay min -scenes fast' *"
} {1 1}
test seq-flow-garbled {a garbled slack stops the reader} {
    flow_fails {flow_case garbled} "unparsed slack '1.58b3' *"
} {1 1}
test seq-flow-no-metric {route metrics without the violation count stop the reader} {
    flow_fails {seq_flow::route_violations [file join $here cases seq_flow_no_metric 5_2_route.json]} \
        "no detailedroute__route__drc_errors in *"
} {1 1}
