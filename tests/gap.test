# Return from an EN gap
test gap-known {return time, settled power and gap length of known signals} {
    check [case gap_known] {
        gap_return_ns 31.111 0.05  gap_pout_dbm 10.0 0.01  gap_ns 20.0 0.01
        vd_peak_v 2.9 0.005  vdg_peak_v 2.4 0.005  vgs_peak_v 0.4 0.005
    }
} ok
test gap-dip-first {the later excursion sets the return time, dip first} {
    check [case gap_order_a] {gap_return_ns 48.889 0.05}
} ok
test gap-overshoot-first {the later excursion sets the return time, overshoot first} {
    check [case gap_order_b] {gap_return_ns 48.889 0.05}
} ok
test gap-no-stop {a PA that never stopped in the gap gives no return time} {
    dict exists [case gap_no_stop] gap_return_ns
} 0
test gap-unsettled {a PA still moving at the end gives no return time} {
    dict exists [case gap_unsettled] gap_return_ns
} 0
test gap-no-return {EN that never comes back stops the measurement} {
    list [catch {case gap_no_return} message] [string match "*measure  t_gap_back  when(WHEN) : out of interval*" $message]
} {1 1}
