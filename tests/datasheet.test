# Datasheet tables: records read, worst corner picked, bad records refused
source [file join $here .. scripts datasheet.tcl]

proc datasheet_case {name} {
    return [file join $::here cases $name]
}

proc datasheet_row {file spec} {
    set values [datasheet::read_values [datasheet_case $file]]
    set row [datasheet::electrical_row $spec [dict get $values rows] {} {} goolark]
    return [lmap key {worst where range status} { dict get $row $key }]
}

set pout_spec {name pout figure pa.pout_dbm min 10 unit dBm about "output power"}
set peak_spec {name vd_peak figure wake.vd_peak_v max 3.6 unit V about "peak drain voltage"}

# known answer
test datasheet-known {values record, its commit and a quoted where} {
    set values [datasheet::read_values [datasheet_case datasheet_values.csv]]
    set last [lindex [dict get $values rows] end]
    list [dict get $values commit] [llength [dict get $values rows]] [dict get $last where] [dict get $last value]
} {1234567 9 {typ, vdd=0.85} 12.10}
test datasheet-min-row {a min row: lowest value, its corner and the range} {
    datasheet_row datasheet_values.csv $pout_spec
} {11.86 slow_hot {11.86 to 13.4} met}
test datasheet-max-row {a max row: highest value, its corner and the range} {
    datasheet_row datasheet_values.csv $peak_spec
} {2.65 slow_cold {2.4 to 2.65} met}

# worst pick in both orders
test datasheet-min-first {min row, worst value first} {
    datasheet_row datasheet_order_a.csv $pout_spec
} {9.5 typ {9.5 to 12} {not met}}
test datasheet-min-last {min row, worst value last} {
    datasheet_row datasheet_order_b.csv $pout_spec
} {9.5 typ {9.5 to 12} {not met}}
test datasheet-max-last {max row, worst value last} {
    datasheet_row datasheet_order_a.csv $peak_spec
} {3.7 fast_hot {2 to 3.7} {not met}}
test datasheet-max-first {max row, worst value first} {
    datasheet_row datasheet_order_b.csv $peak_spec
} {3.7 fast_hot {2 to 3.7} {not met}}
test datasheet-not-measured {a row with no value is not measured, and pending where listed} {
    set values [datasheet::read_values [datasheet_case datasheet_values.csv]]
    set spec {name model_error figure model.pout_error_db max 0.5 unit dB}
    set row [datasheet::electrical_row $spec [dict get $values rows] {} goolark:spec:model_error goolark]
    list [dict get $row worst] [dict get $row status] [dict get $row source]
} {{} {not measured, pending} model}

# model against transistors, by magnitude
test datasheet-model-error {largest model error by magnitude, a negative one} {
    set params [datasheet::read_model [datasheet_case datasheet_model_params.csv] $datasheet::params_header \
        [lrange $datasheet::params_header 2 end]]
    set error [datasheet::model_error [dict get $params rows]]
    list [dict get $params commit] [dict get $error value] [dict get $error where]
} {89abcde 0.36 slow_hot}

# corner records
test datasheet-corners {drain-to-gate peak over every run, failed runs listed} {
    set record [datasheet::read_corners [datasheet_case datasheet_corners.md] "make pex"]
    set gate [datasheet::worst_run [dict get $record runs] vdg_peak_v max {} {} 0]
    set drain [datasheet::worst_run [dict get $record runs] vd_peak_v max pa]
    list [dict get $record commit] [dict get $gate value] [dict get $gate where] [dict get $gate failed] \
        [dict get $drain value] [dict get $drain where]
} {7654321 2.198 {pa fast_hot} {{wake slow_cold}} 2.502 {pa typ}}

# bad records
test datasheet-missing {a missing record stops the datasheet with its name} {
    list [catch {datasheet::read_values [datasheet_case datasheet_nothing.csv]} message] \
        [string match "datasheet: no *datasheet_nothing.csv (*" $message]
} {1 1}
test datasheet-garbled-value {a value that is no number stops the datasheet} {
    list [catch {datasheet::read_values [datasheet_case datasheet_garbled.csv]} message] \
        [string match "*datasheet_garbled.csv line 4: value is '11.8x', not a number" $message]
} {1 1}
test datasheet-short-line {a line with a field missing stops the datasheet} {
    list [catch {datasheet::read_values [datasheet_case datasheet_short.csv]} message] \
        [string match "*line 3: 4 fields, not 5" $message]
} {1 1}
test datasheet-unnamed {a record whose first line names no generator and commit stops the datasheet} {
    list [catch {datasheet::read_values [datasheet_case datasheet_unnamed.csv]} message] \
        [string match "*does not begin with a line naming scripts/record_signoff.tcl*" $message]
} {1 1}
test datasheet-model-header {a model record with another header stops the datasheet} {
    list [catch {datasheet::read_model [datasheet_case datasheet_model_header.csv] $datasheet::params_header {}} message] \
        [string match "*header is not corner,process,*" $message]
} {1 1}
test datasheet-corners-garbled {a corner record with an unreadable figure stops the datasheet} {
    list [catch {datasheet::read_corners [datasheet_case datasheet_corners_garbled.md] "make pex"} message] \
        [string match "*line 5: cannot read the figure 'vd_peak_v high'" $message]
} {1 1}
test datasheet-corners-target {a corner record of the other target is refused} {
    list [catch {datasheet::read_corners [datasheet_case datasheet_corners.md] "make corners"} message] \
        [string match "*does not say that scripts/corners.tcl (make corners) wrote it*" $message]
} {1 1}

# drawn core size from its LEF
test datasheet-core-size {width and height from the SIZE line, in that order} {
    datasheet::core_size [datasheet_case datasheet_core.lef]
} {560.500 298.100}
test datasheet-core-no-size {a LEF without SIZE is refused} {
    list [catch {datasheet::core_size [datasheet_case datasheet_core_nosize.lef]} message] [string match "*no SIZE*" $message]
} {1 1}
test datasheet-core-missing {a missing LEF is refused} {
    list [catch {datasheet::core_size [datasheet_case no_such.lef]} message] [string match "*no *" $message]
} {1 1}
