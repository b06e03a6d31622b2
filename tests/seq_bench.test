# Summary reading of the sequencer bench
source [file join $here .. scripts seq_bench.tcl]

proc seq_log {name} {
    return [seq_bench::read_file [file join $::here cases seq_bench_$name.log]]
}

test seq-bench-known {failures, bursts and checks of a known summary} {
    set figures [seq_bench::summary [seq_log known]]
    list [dict get $figures bench] [dict get $figures failures] [dict get $figures bursts] \
        [dict get $figures checks]
} {seq_tb 2 40 4120}
test seq-bench-summed {failures of the bench and the reset test added} {
    seq_bench::total [list [seq_log known] [seq_log reset]]
} 5
test seq-bench-missing {a log without a summary stops the reading} {
    list [catch {seq_bench::total [list [seq_log known] [seq_log missing]]} message] \
        [string match "*no SUMMARY*" $message]
} {1 1}
test seq-bench-garbled {a summary with an empty failure count stops the reading} {
    list [catch {seq_bench::summary [seq_log garbled]} message] [string match "*garbled*" $message]
} {1 1}
test seq-bench-nothing {a run that checked nothing stops the reading} {
    list [catch {seq_bench::summary [seq_log nothing]} message] [string match "*checked nothing*" $message]
} {1 1}
test seq-bench-unlisted {a failure line the summary does not count stops the reading} {
    list [catch {seq_bench::summary [seq_log unlisted]} message] [string match "*the log lists 1*" $message]
} {1 1}
