# make datasheet: doc/datasheet.md and its plots from the committed run records

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable locked {typ slow_hot slow_cold fast_hot}
    variable values_header {row where value unit netlist}
    variable params_header {corner process temp_c vdd_v vddd_v k_pout n_pout de_ref_pct n_de t_rise_ns
                            tau_rise_ns t_fade_ns tau_fade_ns pout_model_dbm pout_transistor_dbm pout_error_db}
    variable points_header {corner process temp_c vddpa_v pout_dbm de_pct fitted model_pout_dbm}
    variable curves_header {corner temp_c vddpa_v pout_dbm de_pct}
    variable envelope_header {corner event time_ns transistor_pout_dbm model_pout_dbm}
}

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET "datasheet: $message"
}

proc datasheet::relative {path {base ""}} {
    variable root
    if {$base eq ""} { set base $root }
    set parts [file split [file normalize $path]]
    set from [file split [file normalize $base]]
    while {[llength $parts] && [llength $from] && [lindex $parts 0] eq [lindex $from 0]} {
        set parts [lrange $parts 1 end]
        set from [lrange $from 1 end]
    }
    set up [lrepeat [llength $from] ..]
    if {![llength $up] && ![llength $parts]} { return . }
    return [file join {*}$up {*}$parts]
}

proc datasheet::read_file {path what} {
    if {![file exists $path]} { fail "no [relative $path] ($what)" }
    if {[catch {open $path} stream]} { fail "cannot read [relative $path]: $stream" }
    set text [read $stream]
    close $stream
    return $text
}

# Lines of a record below its first line, which must name its generator and commit
proc datasheet::read_record {path generator what} {
    set lines [split [string trimright [read_file $path $what] \n] \n]
    set first [lindex $lines 0]
    if {![string match {#*} $first] || [string first $generator $first] < 0
        || ![regexp {\mcommit ([0-9a-f]{7,40})((?: with uncommitted changes)?)} $first -> commit dirty]} {
        fail "[relative $path] does not begin with a line naming $generator and its commit"
    }
    return [list $commit$dirty [lrange $lines 1 end]]
}

# One CSV line, with the double quotes that Python's csv writer puts around commas
proc datasheet::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field \"
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { return -code error "unclosed quote" }
    lappend fields $field
    return $fields
}

# A CSV record as a list of dicts, its header and numeric columns checked
proc datasheet::read_csv {path generator header numeric what} {
    lassign [read_record $path $generator $what] commit lines
    set name [relative $path]
    if {[string trim [lindex $lines 0]] ne [join $header ,]} {
        fail "$name: header is not [join $header ,]"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {split_csv [string trimright $line \r]} fields]} { fail "$name line $number: $fields" }
        if {[llength $fields] != [llength $header]} {
            fail "$name line $number: [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach column $header field $fields {
            set field [string trim $field]
            if {$column in $numeric && (![string is double -strict $field] || [regexp -nocase {nan|inf} $field])} {
                fail "$name line $number: $column is '$field', not a number"
            }
            dict set row $column $field
        }
        lappend rows $row
    }
    if {![llength $rows]} { fail "$name holds no rows" }
    return [dict create commit $commit rows $rows path $path]
}

# A recorded copy of signoff's values.csv
proc datasheet::read_values {path} {
    variable values_header
    return [read_csv $path scripts/record_signoff.tcl $values_header value \
        "written by make record from the last signoff run"]
}

proc datasheet::read_model {path header numeric} {
    return [read_csv $path scripts/make_model.tcl $header $numeric "written by make model"]
}

# The [[NAME]] tables of a TOML file as dicts, with the file's include first
proc datasheet::read_toml_tables {path table} {
    variable root
    set text [read_file $path "the sign-off configuration"]
    set tables {}
    set inside 0
    set top 1
    set includes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $current }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set current [dict create]
            set top 0
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line -> key raw]} {
            fail "[relative $path] line $number: cannot read '$line'"
        }
        if {[catch {toml_value $raw} value]} { fail "[relative $path] line $number: $value" }
        if {$top && $key eq "include"} { lappend includes $value }
        if {$inside} { dict set current $key $value }
    }
    if {$inside} { lappend tables $current }
    set included {}
    foreach include $includes {
        lappend included {*}[read_toml_tables [file join $root $include] $table]
    }
    return [concat $included $tables]
}

proc datasheet::toml_value {raw} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $raw -> text]} { return [subst -nocommands -novariables $text] }
    set raw [string trim [regsub {\s+#.*$} $raw ""]]
    if {[string index $raw 0] eq "\["} {
        return [lmap {whole text} [regexp -all -inline {"([^"]*)"} $raw] { set text }]
    }
    if {$raw in {true false}} { return [expr {$raw eq "true"}] }
    if {[string index $raw 0] eq "\{"} { return $raw }
    if {[string is double -strict $raw]} { return $raw }
    return -code error "cannot read the value '$raw'"
}

# Worst of a row's values: the lowest for a min row, the highest for a max row.
# The first of equal values is kept, so ties go to the earlier corner.
proc datasheet::worst {entries sense} {
    if {$sense ni {min max}} { return -code error "sense must be min or max, not $sense" }
    if {![llength $entries]} { return "" }
    lassign [lindex $entries 0] value where
    set least $value
    set greatest $value
    foreach entry [lrange $entries 1 end] {
        lassign $entry candidate place
        if {($sense eq "min" && $candidate < $value) || ($sense eq "max" && $candidate > $value)} {
            set value $candidate
            set where $place
        }
        set least [expr {min($least, $candidate)}]
        set greatest [expr {max($greatest, $candidate)}]
    }
    return [dict create value $value where $where least $least greatest $greatest count [llength $entries]]
}

# A corner record of make corners or make pex, one dict a run
proc datasheet::read_corners {path target} {
    set text [read_file $path "written by $target"]
    set name [relative $path]
    if {![regexp {Written by scripts/corners\.tcl \(([^)]*)\) on commit ([0-9a-f]{7,40})((?: with uncommitted changes)?)} \
            $text -> written commit dirty] || $written ne $target} {
        fail "$name does not say that scripts/corners.tcl ($target) wrote it and on which commit"
    }
    set runs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match {| *} $line] || [string match {| bench *} $line] || [string match {|---*} $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        if {[llength $cells] != 4} { fail "$name line $number: [llength $cells] columns, not 4" }
        lassign $cells bench corner settings text
        set run [dict create bench $bench corner $corner settings $settings failed 0 figures {}]
        if {[string match FAILED* $text]} {
            dict set run failed 1
        } else {
            foreach pair [split $text ,] {
                if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 1]]} {
                    fail "$name line $number: cannot read the figure '[string trim $pair]'"
                }
                dict set run figures {*}$pair
            }
        }
        lappend runs $run
    }
    if {![llength $runs]} { fail "$name holds no runs" }
    return [dict create commit $commit$dirty runs $runs path $path]
}

# The antenna runs of a record, by corner: which load phases were run at which
# stop phases, and where the reset bench drove the antenna
proc datasheet::antenna_coverage {runs} {
    set stops [dict create]
    set resets [dict create]
    foreach run $runs {
        set settings [dict create {*}[string map {= " "} [dict get $run settings]]]
        if {![dict exists $settings load_phase]} { fail "an antenna run names no load phase: [dict get $run settings]" }
        set key [list [dict get $run corner] [dict get $settings load_phase]]
        if {[dict get $run bench] eq "vswr"} {
            if {![dict exists $settings stop_phase]} { fail "a vswr run names no stop phase: [dict get $run settings]" }
            dict lappend stops $key [dict get $settings stop_phase]
        } else {
            dict lappend resets [dict get $run corner] [dict get $settings load_phase]
        }
    }
    set text {}
    foreach corner [lsort -unique [lmap key [dict keys $stops] { lindex $key 0 }]] {
        set groups [dict create]
        foreach key [lsort -dictionary [dict keys $stops]] {
            lassign $key where phase
            if {$where ne $corner} continue
            dict lappend groups [join [lsort -integer -unique [dict get $stops $key]] ", "] $phase
        }
        set parts [lmap {phases loads} $groups {
            set loads [lsort -integer $loads]
            format "load phase%s %s at stop phase%s %s" [expr {[llength $loads] > 1 ? "s" : ""}] [join $loads ", "] \
                [expr {[llength [split $phases ,]] > 1 ? "s" : ""}] $phases
        }]
        set line "at $corner [join $parts {, }]"
        if {[dict exists $resets $corner]} {
            append line ", and the reset bench at load phase [join [lsort -integer -unique [dict get $resets $corner]] {, }]"
        }
        lappend text $line
    }
    return $text
}

# Worst of one figure over the runs of a corner record that match
proc datasheet::worst_run {runs figure sense {benches {}} {corners {}} {plain 1}} {
    set entries {}
    set failed {}
    foreach run $runs {
        if {[llength $benches] && [dict get $run bench] ni $benches} continue
        if {[llength $corners] && [dict get $run corner] ni $corners} continue
        if {$plain && [dict get $run settings] ne ""} continue
        set where [string trim "[dict get $run bench] [dict get $run corner] [dict get $run settings]"]
        if {[dict get $run failed]} {
            lappend failed $where
        } elseif {[dict exists $run figures $figure]} {
            lappend entries [list [dict get $run figures $figure] $where]
        }
    }
    set result [worst $entries $sense]
    if {$result eq ""} { set result [dict create count 0] }
    dict set result failed $failed
    return $result
}

# Open items of signoff/pending, each with its reason
proc datasheet::read_pending {path} {
    set items {}
    foreach line [split [read_file $path "the pending list"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> item reason]} {
            fail "[relative $path]: the pending row '$line' has no reason"
        }
        lappend items [list $item $reason]
    }
    return $items
}

# Width and height of the drawn core, from the SIZE line of its LEF
proc datasheet::core_size {path} {
    set text [read_file $path "the core's LEF (make layout)"]
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        fail "[relative $path] has no SIZE line"
    }
    return [list $width $height]
}

# Width and length of the class-E switch, from its instances in pa_switch
proc datasheet::switch_size {path} {
    set width 0.0
    set lengths {}
    set inside 0
    foreach line [split [read_file $path "the switch cell"] \n] {
        if {[regexp -nocase {^\.subckt\s+pa_switch\M} $line]} { set inside 1 }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
        if {$inside && [regexp -nocase {^XM\d+\s.*\msg13_hv_nmos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> w l]} {
            set width [expr {$width + $w}]
            if {$l ni $lengths} { lappend lengths $l }
        }
    }
    if {$width == 0 || [llength $lengths] != 1} { fail "[relative $path]: cannot read the switch instances XM1 to XMn" }
    return [list $width [lindex $lengths 0]]
}

proc datasheet::number {value} {
    if {$value eq ""} { return "" }
    return [format %.4g $value]
}

proc datasheet::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min]} { return "at least [number [dict get $spec min]]$unit" }
    if {[dict exists $spec max]} { return "at most [number [dict get $spec max]]$unit" }
    return ""
}

proc datasheet::sense {spec} {
    return [expr {[dict exists $spec min] ? "min" : "max"}]
}

proc datasheet::meets {spec value} {
    if {[dict exists $spec min]} { return [expr {$value >= [dict get $spec min]}] }
    return [expr {$value <= [dict get $spec max]}]
}

proc datasheet::source_of {figure} {
    switch -- [lindex [split $figure .] 0] {
        model { return model }
        seq { return "RTL in Icarus" }
        seq_flow { return "routed sequencer" }
    }
    return "extracted core"
}

# One electrical row: the worst recorded value, where it is and the schematic's worst
proc datasheet::electrical_row {spec values schematic pending config} {
    variable locked
    set name [dict get $spec name]
    set entries {}
    foreach row $values {
        if {[dict get $row row] eq $name} { lappend entries [list [dict get $row value] [dict get $row where]] }
    }
    set result [dict create name $name about [expr {[dict exists $spec about] ? [dict get $spec about] : $name}] \
        limit [limit_text $spec] unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}] \
        source [source_of [dict get $spec figure]] worst "" where "" range "" schematic ""]
    set picked [worst $entries [sense $spec]]
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
    if {$picked eq ""} {
        set status "not measured"
        if {"$config:spec:$name" in $pending} { append status ", pending" }
    } else {
        dict set result worst [number [dict get $picked value]]
        dict set result where [dict get $picked where]
        if {[dict get $picked count] > 1} {
            dict set result range "[number [dict get $picked least]] to [number [dict get $picked greatest]]"
        }
        set status [expr {[meets $spec [dict get $picked value]] ? "met" : "not met"}]
    }
    if {$stretch} { append status " (stretch)" }
    dict set result status $status

    lassign [split [dict get $spec figure] .] bench figure
    if {[dict exists $spec samples]} {
        dict set result schematic "not run"
    } elseif {$schematic ne ""} {
        set corners [expr {[dict exists $spec corners] ? [dict get $spec corners] : $locked}]
        set run [worst_run $schematic $figure [sense $spec] [list $bench] $corners]
        set parts {}
        if {[dict get $run count]} { lappend parts "[number [dict get $run value]] at [lindex [dict get $run where] 1]" }
        foreach where [dict get $run failed] { lappend parts "[lindex $where 1] failed" }
        if {![llength $parts]} { lappend parts "not run" }
        dict set result schematic [join $parts ", "]
    }
    return $result
}

# A row of the electrical table by name, for the text around it
proc datasheet::row_of {lookup name} {
    if {![dict exists $lookup $name]} { fail "no row $name in the sign-off configurations" }
    return [dict get $lookup $name]
}

# A row's worst figure with its unit and corner, for a sentence
proc datasheet::figure_text {row} {
    if {[dict get $row worst] eq ""} { return "not measured" }
    return [string trim "[dict get $row worst] [dict get $row unit]"]
}

# Model against transistors at every corner and crossing, worst by magnitude
proc datasheet::model_error {rows} {
    set entries [lmap row $rows { list [expr {abs([dict get $row pout_error_db])}] [dict get $row corner] }]
    return [worst $entries max]
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row { string map {| /} $cell }] { | }] |"
    }
    return [join $lines \n]
}

# Every record the datasheet needs, read and checked before anything runs
proc datasheet::load {records} {
    variable root
    variable params_header
    variable points_header
    variable curves_header
    variable envelope_header
    set data [dict create records $records]
    foreach name {goolark goolark_core} {
        dict set data values $name [read_values [file join $records signoff_$name.csv]]
        dict set data specs $name [read_toml_tables [file join $root signoff $name.toml] spec]
    }
    dict set data schematic [read_corners [file join $records corners.md] "make corners"]
    dict set data extracted [read_corners [file join $records corners_pex.md] "make pex"]
    dict set data params [read_model [file join $records model_params.csv] $params_header \
        [lrange $params_header 2 end]]
    dict set data points [read_model [file join $records model_points.csv] $points_header \
        [lrange $points_header 2 end]]
    dict set data curves [read_model [file join $records model_curves.csv] $curves_header \
        [lrange $curves_header 1 end]]
    dict set data envelope [read_model [file join $records model_envelope.csv] $envelope_header \
        [lrange $envelope_header 2 end]]
    read_file [file join $records model.md] "written by make model"
    dict set data corners [read_toml_tables [file join $root signoff goolark.limits.toml] corner]
    dict set data pending [read_pending [file join $root signoff pending]]
    dict set data switch [switch_size [file join $root cells pa_switch.sp]]
    return $data
}

# Pins of the drawn core from its LEF, each with its direction, use, layer,
# the edge it lies on and its span along that edge
proc datasheet::lef_pins {path} {
    set text [read_file $path "the core's LEF (make layout)"]
    lassign [core_size $path] width height
    set pins {}
    foreach {match name body} [regexp -all -inline {PIN (\S+)\n(.*?)\n\s*END \1\M} $text] {
        set fields [dict create]
        foreach key {DIRECTION USE LAYER} {
            if {![regexp "\\m$key (\\S+) ;" $body -> value]} { fail "[relative $path]: pin $name has no $key" }
            dict set fields $key $value
        }
        if {![regexp {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $body -> x1 y1 x2 y2]} {
            fail "[relative $path]: pin $name has no RECT"
        }
        # a pin in a corner is given on the edge it runs along
        set edges {}
        if {$x1 == 0} { lappend edges [list [expr {$y2 - $y1}] [format "left, y %.1f to %.1f um" $y1 $y2]] }
        if {$x2 == $width} { lappend edges [list [expr {$y2 - $y1}] [format "right, y %.1f to %.1f um" $y1 $y2]] }
        if {$y1 == 0} { lappend edges [list [expr {$x2 - $x1}] [format "bottom, x %.1f to %.1f um" $x1 $x2]] }
        if {$y2 == $height} { lappend edges [list [expr {$x2 - $x1}] [format "top, x %.1f to %.1f um" $x1 $x2]] }
        if {![llength $edges]} { fail "[relative $path]: pin $name is not on the core's edge" }
        set edge [lindex [lsort -real -decreasing -index 0 $edges] 0 1]
        lappend pins [list $name [string tolower [dict get $fields DIRECTION]] [string tolower [dict get $fields USE]] \
            [dict get $fields LAYER] $edge]
    }
    if {![llength $pins]} { fail "[relative $path] holds no PIN" }
    return $pins
}

# Area of the MIMs of one cell file outside the drawn core, in um² of plate,
# from each cap_cmim's w, l and m
proc datasheet::mim_area {path subckt} {
    set area 0.0
    set inside 0
    foreach line [split [read_file $path "cell $subckt"] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\M" $line]} { set inside 1 }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
        if {$inside && [regexp -nocase {\mcap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+m=([0-9]+))?} $line -> w l m]} {
            set area [expr {$area + $w*$l*($m eq "" ? 1 : $m)}]
        }
    }
    if {$area == 0} { fail "[relative $path]: no cap_cmim in $subckt" }
    return $area
}

# The HV NMOS ratings of the kit's process specification (section 2.4), from
# Ghostscript's text of the PDF in the kit's documents
proc datasheet::process_ratings {} {
    set pdf [file join $::env(PDK_ROOT) ihp-sg13g2 libs.doc doc SG13G2_os_process_spec.pdf]
    if {![file readable $pdf]} { fail "no $pdf: the HV NMOS ratings are read from it" }
    if {[auto_execok gs] eq ""} { fail "Ghostscript (gs) is not installed: it reads the process specification's text" }
    if {[catch {exec gs -q -dNOPAUSE -dBATCH -sDEVICE=txtwrite -sOutputFile=- $pdf 2>/dev/null} text]} {
        fail "gs could not read $pdf: [lindex [split $text \n] 0]"
    }
    if {![regexp {Rev\. ([0-9.]+)} $text -> revision]} { fail "$pdf: no revision found" }
    set start [string first "2.4  HV-NMOS" $text]
    set end [string first "2.5  HV-PMOS" $text]
    if {$start < 0 || $end < $start} { fail "$pdf: no section 2.4 HV-NMOS found" }
    set section [string range $text $start $end]
    # non-ASCII signs matched as any, since gs's text may reach us in another encoding
    if {![regexp {V\s+\S+\s+([0-9],[0-9])V \(Maximum\) @ 27\S*C for L \S+ ([0-9],[0-9]) \S*m} $section -> vgs lmin]} {
        fail "$pdf: section 2.4 gives no gate rating"
    }
    if {![regexp {BVDSSNHV045\s+V\s+([0-9][.,][0-9])\s+([0-9.]+)} $section -> bv_min bv_typ]} {
        fail "$pdf: section 2.4 gives no BVDSSNHV045"
    }
    if {![regexp {BVNPWhv\s+V\s+([0-9.]+)} $section -> junction]} { fail "$pdf: section 2.4 gives no BVNPWhv" }
    return [dict create revision $revision vgs [string map {, .} $vgs] lmin [string map {, .} $lmin] \
        bv_min [string map {, .} $bv_min] bv_typ $bv_typ junction $junction]
}

# VDDD's power by block in the burst at typ and the power-down current by
# block at fast_hot, from the power bench on the schematic core, whose bias
# headers can be probed by name
proc datasheet::power_runs {} {
    variable root
    uplevel #0 [list source [file join $root scripts spice.tcl]]
    set saved $::spice::netlist
    set ::spice::netlist schematic
    set bench [file join $root benches power.sp]
    set failed [catch {
        set burst [::spice::run $bench typ {} -datasheet]
        set off [::spice::run $bench fast_hot {burst 0} -datasheet]
    } message]
    set ::spice::netlist $saved
    if {$failed} { fail "power bench: $message" }
    return [dict create burst $burst off $off commit [plot::commit $root]]
}

# The sg13_hv voltage limits of the kit's model card, as ngspice reads it
proc datasheet::card_limits {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_parm.lib]
    if {![file readable $path]} { fail "no $path: the sg13_hv model card's limits are read from it" }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set limits [dict create model sg13_hv file "libs.tech/ngspice/models/sg13g2_moshv_parm.lib of the kit"]
    foreach name {VDS_MAX VGD_MAX VGS_MAX VGB_MAX VDB_MAX VSB_MAX} {
        set values [lsort -unique [lmap {match value} [regexp -all -inline -- "$name = (\[0-9.\]+)" $text] { set value }]]
        if {[llength $values] != 1} { fail "$path: $name is [expr {[llength $values] ? "given as [join $values {, }]" : "missing"}], not one value" }
        dict set limits $name [lindex $values 0]
    }
    return $limits
}

proc datasheet::margin_text {limit value} {
    return [format "%+.2f V" [expr {$limit - $value}]]
}

# doc/datasheet.md
proc datasheet::compose {data run out} {
    variable root
    variable locked
    set records [dict get $data records]
    set values [dict get $data values goolark]
    set core_values [dict get $data values goolark_core]
    set schematic [dict get $data schematic]
    set extracted [dict get $data extracted]
    set params [dict get $data params]
    set pending [lmap item [dict get $data pending] { lindex $item 0 }]
    lassign [dict get $data switch] switch_um switch_l_um
    set model_commit [dict get $params commit]
    set signoff_commit [dict get $values commit]
    set figures [file join $out figures]

    set sources [list [dict get $values path] [dict get $core_values path] [dict get $schematic path] [dict get $extracted path]]
    foreach name {params points curves envelope} { lappend sources [dict get $data $name path] }
    lappend sources [file join $records model.md] [file join $root signoff pending]
    # the electrical table's rows, which the sections before it quote
    set electrical {}
    set lookup [dict create]
    foreach config {goolark goolark_core} {
        set config_values [dict get $data values $config rows]
        set config_schematic [expr {$config eq "goolark" ? [dict get $schematic runs] : ""}]
        foreach spec [dict get $data specs $config] {
            set row [electrical_row $spec $config_values $config_schematic $pending $config]
            dict set lookup [dict get $row name] $row
            lappend electrical [list [dict get $row about] [dict get $row limit] [expr {[dict get $row worst] eq "" ? "" : [figure_text $row]}] \
                [dict get $row where] [dict get $row range] [dict get $row source] [dict get $row schematic] [dict get $row status]]
        }
    }

    set text {}
    lappend text "Generated by scripts/datasheet.tcl (make datasheet) from [join [lmap path $sources { relative $path }] {, }] and the rows of signoff/goolark.toml and signoff/goolark_core.toml. Do not edit."
    lappend text "" "# Goolark datasheet" ""

    # design
    lappend text "Goolark is the 900 MHz class-E transmit power amplifier of a sub-GHz wireless microcontroller on IHP SG13G2. It delivers at least 10 dBm into the 50 ohm antenna port from a drain supply (VDDPA) of 0.85 to 0.95 V, and the MCU keys it on and off with EN for short FSK bursts. The driver, bias and sequencer run from VDDD, 1.14 to 1.26 V." ""
    lappend text "A tapered sg13_lv inverter driver drives one sg13_hv switch ([format %g [expr {$switch_um/1000.0}]] mm wide, L = [format %g $switch_l_um] um) through a MIM coupling capacitor. An rppd divider, referenced to a diode-connected replica of the switch, parks the gate just below threshold, so that the 1.2 V drive turns the switch on hard and the voltage-current overlap is short. A clamp from VB to the gate, with its own gate on the drain, holds the gate's low level at the park voltage while the drain is high. The drain has a shunt MIM and a series branch (C1 and L2), followed by a low-pass L-match with a 1.8 GHz second-harmonic trap. The drain supply comes in through a 68 nH feed coil, and every coil is a lumped model with a Q of 10 at 900 MHz." ""
    lappend text "When EN is asserted, the sequencer turns on the bias and the driver rail at once and releases the carrier on the next rising CLK edge. When EN is deasserted (or RST_N is asserted), the bias and the rail turn off at once and the carrier gate closes two clock edges later, so the drive fades out with the rail and the drain does not ring up. The PA never restarts before that stop has run (see Enable, clock and reset)." ""
    set layout [file join $root doc figures pa_core_layout.png]
    if {![file exists $layout]} { fail "no doc/figures/pa_core_layout.png (written by make layout)" }
    set layout_commit [string trim [exec git -C $root log -1 --format=%h -- doc/figures/pa_core_layout.png]]
    # the picture holds while nothing it is drawn from has changed after it
    set drawn_commit [string trim [exec git -C $root log -1 --format=%h -- layout scripts/layout.tcl scripts/layout_png.py]]
    if {[catch {exec git -C $root merge-base --is-ancestor $drawn_commit $layout_commit}]} {
        set picture_age "The layout changed after it (last in commit $drawn_commit), so the picture is older than the drawing."
    } else {
        set picture_age "The layout and its picture script last changed in commit $drawn_commit[expr {$drawn_commit eq $layout_commit ? ", the same commit" : ", before it"}], so the picture is of the layout as drawn now."
    }
    lassign [core_size [file join $root build lef pa_core.lef]] core_width core_height
    lappend text [format "The drawn core (last driver stage, bias and switch) is the part that is laid out in Magic from the kit's device generators and extracted (capacitance only). It measures %.1f um by %.1f um (%.3f mm²). The rest of the PA is simulated as schematic. The drawn drain and ground paths of the switch are carried as wire loads at the core's pins in every run, because the extraction sees no wire resistance (doc/layout.md). The picture below is the drawn layout, from make picture, as committed on commit %s. %s" \
        $core_width $core_height [expr {$core_width*$core_height/1e6}] $layout_commit $picture_age] ""
    lappend text "!\[pa_core layout, make layout\]([relative $layout $out])" ""

    # pins
    lappend text "## Pins" ""
    lappend text [table {port direction level function} {
        {RFIN in "0 to VDDD" "900 MHz square carrier from the MCU"}
        {EN in "0 to VDDD" "transmit enable, launched 1 to 5 ns after a rising CLK edge"}
        {CLK in "0 to VDDD" "sequencer clock, 48 MHz"}
        {RST_N in "0 to VDDD" "asynchronous reset, active low"}
        {RFOUT out "" "antenna port, 50 ohm"}
        {VDDPA supply "0.85 to 0.95 V" "drain supply through the feed coil"}
        {VDDD supply "1.14 to 1.26 V" "driver, bias and sequencer"}
        {VSS ground "" ""}
    }] ""

    # the drawn core's pins, from its LEF
    set lef [file join $root build lef pa_core.lef]
    lappend text "The drawn core's own pins are these, from its LEF abstract (build/lef/pa_core.lef, written by make layout). Every pin lies on the core's edge. G and VB are probe pins: nothing outside the core connects them, and they are kept in the abstract so that the switch's gate and the park voltage can be probed. DRVIN comes from the predriver and VDRV from the driver rail's header, both outside the core." ""
    lappend text [table {pin direction use layer edge} [lef_pins $lef]] ""

    # on chip and off chip
    set tank_um2 [mim_area [file join $root cells pa_switch.sp] pa_tank]
    set rail_um2 [mim_area [file join $root cells pa_driver.sp] pa_drvsup]
    set match_um2 [mim_area [file join $root cells pa_match.sp] pa_match]
    lappend text "## On chip and off chip" ""
    lappend text "The PA is on chip except its four coils. Only the core is drawn so far. The other on-chip parts are schematics, and their areas below are the MIM plates alone, without spacing or wiring." ""
    lappend text [table {part where area drawn} [list \
        [list "core: last driver stage with Cc, bias, switch with shunt MIM and clamp" "on chip" [format "%.3f mm² (%.1f um by %.1f um)" [expr {$core_width*$core_height/1e6}] $core_width $core_height] yes] \
        [list "sequencer, sg13g2 standard cells" "on chip" "140 um by 140 um die of the stock flow (flow/pa_seq)" "by the stock flow"] \
        [list "driver rail headers with their MIMs (172 pF on VDRV, 20 pF on VPRE), predriver" "on chip" [format "%.3f mm² of MIM" [expr {$rail_um2/1e6}]] no] \
        [list "series branch C1 (84 pF)" "on chip" [format "%.3f mm² of MIM" [expr {$tank_um2/1e6}]] no] \
        [list "L-match Cm and trap Ct" "on chip" [format "%.4f mm² of MIM" [expr {$match_um2/1e6}]] no] \
        [list "feed coil 68 nH with 0.3 ohm, series coil L2 4.5 nH, match coil Lm 2 nH, trap coil Lt 2 nH" "off chip, the integrator's" "" no] \
    ]] ""
    lappend text "Every coil is simulated as a lumped inductor with a Q of 10 at 900 MHz (a parallel loss resistor) and the feed coil with 0.3 ohm of DC resistance in series. The integrator must place coils at least that good, in the package or on the board, and the output power and efficiency above hold only with them." ""

    # enable, clock and reset
    lappend text "## Enable, clock and reset" ""
    lappend text "The sequencer turns the PA on and off from EN, clocked by CLK. When EN rises, the gate bias and the driver rail are switched on at once, and the carrier is released on the next rising CLK edge, 16 to 20 ns later. When EN falls, the bias and the rail are switched off at once, so the drive fades out over about 10 ns. The carrier is gated off on the second rising CLK edge after EN fell. The PA does not start again before that edge. If EN is high by then, the bias comes on right after it and the carrier one clock period later. The flip-flops are clocked only from EN's rise to the end of the stop, so CLK can keep running in power-down." ""
    lappend text [table {signal requirement} {
        {RFIN "900 MHz, 0 to VDDD, toggling from before the first rising CLK edge after EN rises until the stop has run (with CLK stopped, until the predriver's rail has gone off). Held at a level meanwhile, it can leave the switch on, and the drain then rings above the specification's 3.6 V."}
        {CLK "48 MHz, 0 to VDDD. It may stop at either level at any time."}
        {EN "both edges launched 1 to 5 ns after a rising CLK edge"}
        {RST_N "asynchronous, active low, at least 1 ns long, with CLK running or stopped"}
    }] ""
    lappend text "RST_N low has the same effect as EN low. The bias and the rail go off at once and the carrier gate closes on the second rising CLK edge after RST_N fell, so a reset during a burst stops the PA as gently as EN does. The next EN rise after the reset gets a full sequenced start. If EN is already high when RST_N rises, the PA starts at that moment, so RST_N must then rise 1 to 5 ns after a rising CLK edge, as EN would. The flip-flops power up in an arbitrary state, so EN or RST_N must be low at power-up. The first two CLK edges then clear them. Until then the predriver's rail stays off, because the hold that keeps it up after a burst starts low." ""
    set clkstop [row_of $lookup idd_off_clkstop]
    if {[dict get $clkstop worst] eq ""} { fail "the sign-off record holds no figure of idd_off_clkstop" }
    set pre_off [worst_run [dict get $extracted runs] pre_off_ns max pdown_clkstop {} 0]
    if {![dict get $pre_off count] || [llength [dict get $pre_off failed]]} {
        fail "[relative [dict get $extracted path]]: no pdown_clkstop run printed pre_off_ns, or one failed"
    }
    lappend text "Any low on EN ends the burst with the full stop, however short it is and whether or not it holds a CLK edge. A gap that holds fewer than two rising CLK edges therefore delays the restart (see the gap runs in doc/runs/corners_pex.md). A pulse on EN or RST_N shorter than 1 ns may not be seen. With CLK stopped, EN or RST_N low still switches the bias and the last stage's rail off at once, and the carrier gate stays open until CLK runs again and the stop completes. The predriver's rail then goes off on its own, when a hold charged during the burst runs out, so the PA reaches power-down without the clock. In the pdown_clkstop bench EN falls and CLK stops low before the first stop edge. The predriver's rail falls through half its level [number [dict get $pre_off least]] to [number [dict get $pre_off greatest]] ns after EN ([dict get $pre_off count] runs of make pex at the locked corners and ff, -40 C, extracted core), and both supplies draw [figure_text $clkstop] from 167 to 250 ns after EN fell at [dict get $clkstop where] ([dict get $clkstop limit], signoff run). EN rising with CLK stopped switches the bias on only if the previous stop has finished, and the carrier always waits for the clock." ""

    # operating conditions
    lappend text "## Operating conditions" ""
    lappend text [table {parameter min max unit} {
        {"drain supply VDDPA" 0.85 0.95 V}
        {"driver, bias and sequencer supply VDDD" 1.14 1.26 V}
        {temperature -40 85 C}
        {carrier "" 900 MHz}
        {"sequencer clock CLK" 48 48 MHz}
        {load "" 50 ohm}
    }] ""
    lappend text "The wake-up waits for the first rising CLK edge after EN, so the wake-up figures hold at 48 MHz." ""
    lappend text "The specification's rows are judged at the locked corners below. The corner runs (make corners, make pex) add five crossings of the same ranges, and the model's records add the typical process at -40 and 85 C." ""
    set rows {}
    foreach corner [dict get $data corners] {
        set vddd 1.2
        if {[dict exists $corner params]} { regexp {vddd\s*=\s*([0-9.]+)} [dict get $corner params] -> vddd }
        lappend rows [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] $vddd [dict get $corner temp] \
            [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}] [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]]
    }
    lappend text [table {corner process "VDDPA (V)" "VDDD (V)" "temperature (C)" resistors MIM} $rows] ""

    # electrical table
    lappend text "## Electrical characteristics" ""
    lappend text "The figures are from the last recorded sign-off run (`signoff run` on commit $signoff_commit), at each row's corners. In that run pa_core is simulated from its extraction and the rest of the PA from its schematic. signoff calls these figures met on the schematic, because the sequencer's standard cells are simulated from their SPICE netlists. The worst figure is the lowest for a lower limit and the highest for an upper limit, and the corner where it occurs is given beside it. The schematic column is make corners on commit [dict get $schematic commit], with the drawn core as schematic, worst over the same corners. Rows from the model compare the real-number model of make model with the transistors. A row with no figure was not measured in that run." ""
    lappend text [table {row limit worst where range from schematic status} $electrical] ""

    # steady burst
    set run_figures [dict get $run figures]
    lappend text "## Steady burst" ""
    lappend text [format "The drain and gate over the last four carrier periods of the pa bench at typ (VDDPA 0.9 V, VDDD 1.2 V, 27 C), on the extracted core with the rest of the PA as schematic. This ngspice run was made by make datasheet on commit %s and gave %.2f dBm at %.1f %% drain efficiency, a drain peak of %.2f V and a drain-to-gate peak of %.2f V. The drain stands at %.2f V when the gate rises through mid-swing%s." \
        [dict get $run commit] [dict get $run_figures pout_dbm] [dict get $run_figures de_pct] [dict get $run_figures vd_peak_v] \
        [dict get $run_figures vdg_peak_v] [dict get $run_figures vd_turnon_v] \
        [expr {[dict get $run_figures vd_turnon_v] > 0.1 ? ", so turn-on is not at zero voltage" : ""}]] ""
    lappend text "!\[drain and gate at typ, extracted core\]([relative [file join $figures burst_waveforms.png] $out])" ""

    # switch on-current against the budget line of the design review, finding 1
    lappend text "## Switch on-current" ""
    set budget_ma 140
    set iv {}
    set slow_hot_ma ""
    foreach entry [dict get $extracted runs] {
        if {[dict get $entry bench] ne "switch_iv"} continue
        if {[dict get $entry failed]} { fail "[relative [dict get $extracted path]]: the switch_iv run at [dict get $entry corner] failed" }
        set figures_of [dict get $entry figures]
        lappend iv [list [dict get $entry corner] [string map {vg_on= ""} [dict get $entry settings]] \
            [format %.1f [dict get $figures_of id_100mv_ma]] [format %.1f [dict get $figures_of id_200mv_ma]] [format %.2f [dict get $figures_of ron_ohm]]]
        if {[dict get $entry corner] eq "slow_hot"} { set slow_hot_ma [dict get $figures_of id_200mv_ma] }
    }
    if {$slow_hot_ma eq ""} { fail "[relative [dict get $extracted path]] has no switch_iv run at slow_hot" }
    # the drawn paths that the bench leaves out, from the top level, at 85 C
    set top [read_file [file join $root cells goolark.sp] "the top level"]
    set paths 0.0
    foreach name {RWD RWS} {
        if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+(\\S+)\\s+tc1=(\\S+)" $top -> ohm tc1]} { fail "cells/goolark.sp has no $name with its tc1" }
        set paths [expr {$paths + $ohm*(1.0 + $tc1*(85.0 - 27.0))}]
    }
    set on_max [worst_run [dict get $extracted runs] vd_on_max_v max pa {} 1]
    if {![dict get $on_max count]} { fail "[relative [dict get $extracted path]] has no pa run that prints vd_on_max_v" }
    set verdict [expr {$slow_hot_ma >= $budget_ma ? "It is met." : "It is missed at [format %.1f $slow_hot_ma] mA, [format %.2f [expr {$slow_hot_ma/94.0}]] times the peak (switch_current_budget in signoff/pending)."}]
    lappend text "The switch's drain current at 0.1 V and 0.2 V, with its gate held at the on-level that the pa bench on the extracted core reached at the same corner (benches/switch_iv.sp, make pex, commit [dict get $extracted commit]). The switch in this bench is its schematic, 20 instances of the kit's sg13_hv, without the drawn drain and ground paths (RWD and RWS of cells/goolark.sp, [format %.3f $paths] ohm together at 85 C), which would take about [format %.0f [expr {$paths*$budget_ma}]] mV of the 0.2 V at $budget_ma mA. At slow_hot the class-E peak is about 94 mA (2.86 times the DC current into 15 ohm), and the design review's budget line asks for $budget_ma mA at 0.2 V there, 1.5 times the peak. $verdict In the pa bench the drain at the end of the on-phase is at most [number [dict get $on_max value]] V ([dict get $on_max where])." ""
    lappend text [table {corner "gate on-level (V)" "Id at 0.1 V (mA)" "Id at 0.2 V (mA)" "Vds/Id at 0.1 V (ohm)"} $iv] ""

    # model
    lappend text "## Supply and temperature (model)" ""
    lappend text "The real-number model of make model (commit $model_commit) gives output power and drain efficiency against VDDPA, temperature and EN timing. It is fitted at each corner from a run with VDDPA stepped on the extracted core. One step of each run is held out of the fit. The curves below are the model's own, for the typical process at -40, 27 and 85 C. The points are the transistor runs (extracted core), filled where the model was fitted and open for the held-out step. The model's record is [relative [file join $records model.md]]." ""
    lappend text "!\[Pout and drain efficiency against VDDPA, model and extracted core\]([relative [file join $figures supply_sweep.png] $out])" ""
    set rows {}
    foreach row [dict get $params rows] {
        lappend rows [list [dict get $row corner] [dict get $row process] [dict get $row temp_c] [dict get $row vdd_v] [dict get $row vddd_v] \
            [format %.2f [dict get $row pout_model_dbm]] [format %.2f [dict get $row pout_transistor_dbm]] [format %+.2f [dict get $row pout_error_db]]]
    }
    set error [model_error [dict get $params rows]]
    lappend text "At each corner and crossing the model's Pout is compared with the transistors' (extracted core). The largest difference is [format %.2f [dict get $error value]] dB, at [dict get $error where], and the specification asks for [dict get [row_of $lookup model_error] limit]." ""
    lappend text [table {corner process "temperature (C)" "VDDPA (V)" "VDDD (V)" "model Pout (dBm)" "transistors (dBm)" "difference (dB)"} $rows] ""
    lappend text "The output envelope at wake-up and at the stop is shown below for the typical corner, one point a carrier period, from the transistors (extracted core) and from the model, both from make model on commit [dict get $data envelope commit]. The wake-up is timed from the CLK edge that sets DRV_EN, and the stop from the fall of BIAS_EN." ""
    lappend text "!\[output envelope at wake-up and stop, model and extracted core\]([relative [file join $figures envelope.png] $out])" ""

    # supply current by state
    lappend text "## Supply current" ""
    set idd [row_of $lookup idd_off]
    lappend text "Power-down is EN low with CLK and the carrier running. The sign-off row gives [figure_text $idd] from both supplies at [dict get $idd where] ([dict get $idd limit]). It is split by supply and block further below. With CLK stopped low before the stop's first edge, both supplies draw [figure_text $clkstop] at [dict get $clkstop where] from 167 to 250 ns after EN fell (pdown_clkstop, signoff run). After every burst, VDDD draws a further current for some tens of nanoseconds after the predriver's rail goes off, at the second CLK edge after EN or at the end of the rail's hold, while that rail discharges (doc/failures/pdown-predriver-rail.md, doc/failures/pdown-clock-stopped.md)." ""
    set states {}
    set inputs {}
    foreach corner $locked {
        set found 0
        foreach entry [dict get $extracted runs] {
            if {[dict get $entry bench] ne "ports" || [dict get $entry corner] ne $corner || [dict get $entry settings] ne ""} continue
            if {[dict get $entry failed]} { fail "[relative [dict get $extracted path]]: the ports run at $corner failed" }
            set f [dict get $entry figures]
            lappend states [list $corner [format %.1f [dict get $f wake_window_ns]] \
                [format %.2f [dict get $f ipa_wake_ma]] [format %.2f [dict get $f idd_wake_ma]] \
                [format %.2f [dict get $f ipa_burst_ma]] [format %.2f [dict get $f idd_burst_ma]]]
            lappend inputs [list $corner {*}[lmap name {c_rfin_on_pf c_rfin_off_pf c_clk_on_pf c_clk_off_pf c_en_pf c_rst_n_pf} {
                format %.1f [expr {1e3*[dict get $f $name]}]
            }]]
            set found 1
        }
        if {!$found} { fail "[relative [dict get $extracted path]] has no ports run at $corner" }
    }
    lappend text "The wake window runs from EN's rise to DRV_EN's rise, while the bias and the driver rail come up and the carrier is still held. The burst is the last 20 carrier periods of a run of 140 ns. Each figure is a supply's average current over that window, from the ports bench on the extracted core (benches/ports.sp, make pex, commit [dict get $extracted commit]). VDDPA carries almost nothing in the wake window, because the switch is off and the feed coil carries no current yet." ""
    lappend text [table {corner "wake window (ns)" "VDDPA, wake (mA)" "VDDD, wake (mA)" "VDDPA, burst (mA)" "VDDD, burst (mA)"} $states] ""
    set power [dict get $data power]
    set burst [dict get $power burst]
    set off [dict get $power off]
    foreach name {p_vddpa_mw p_vddd_mw p_seq_mw p_drv_mw p_predrv_mw p_drvout_mw p_bias_mw p_bias_main_mw} {
        if {![dict exists $burst $name]} { fail "the power bench at typ printed no $name" }
    }
    foreach name {off_ua off_vddpa_ua off_vddd_ua off_seq_ua off_drv_ua off_bias_ua off_bias_main_ua off_bias_boost_ua} {
        if {![dict exists $off $name]} { fail "the power bench at fast_hot printed no $name" }
    }
    set rail_headers [expr {[dict get $burst p_drv_mw] - [dict get $burst p_predrv_mw] - [dict get $burst p_drvout_mw]}]
    lappend text "VDDD's power in the burst at typ, by block, is below. It comes from the power bench (benches/power.sp), which puts a 0 V probe in each block's supply, with the core as schematic, because only there can the bias's headers be probed by name. This ngspice run was made by make datasheet on commit [dict get $power commit]." ""
    lappend text [table {block "power at typ (mW)"} [list \
        [list "predriver, on VPRE" [format %.2f [dict get $burst p_predrv_mw]]] \
        [list "last driver stage, on VDRV (drives Cc and the switch's gate)" [format %.2f [dict get $burst p_drvout_mw]]] \
        [list "rail headers and their control" [format %.2f $rail_headers]] \
        [list "bias, main replica copy" [format %.2f [dict get $burst p_bias_main_mw]]] \
        [list "bias, the rest: nine boost copies (wake window only), enable buffers and wake logic" [format %.2f [expr {[dict get $burst p_bias_mw] - [dict get $burst p_bias_main_mw]}]]] \
        [list "sequencer" [format %.3f [dict get $burst p_seq_mw]]] \
        [list "VDDD in all" [format %.2f [dict get $burst p_vddd_mw]]] \
        [list "VDDPA, for comparison" [format %.2f [dict get $burst p_vddpa_mw]]] \
    ]] ""
    lappend text "The power-down current at fast_hot by block, from the same bench and commit:" ""
    set bias_rest [expr {[dict get $off off_bias_ua] - [dict get $off off_bias_main_ua] - [dict get $off off_bias_boost_ua]}]
    lappend text [table {block "current at fast_hot (uA)"} [list \
        [list "VDDPA (switch, clamp, shunt and network leakage)" [number [dict get $off off_vddpa_ua]]] \
        [list "VDDD, sequencer" [number [dict get $off off_seq_ua]]] \
        [list "VDDD, driver rail headers and the driver behind them" [number [dict get $off off_drv_ua]]] \
        [list "VDDD, bias main copy header" [number [dict get $off off_bias_main_ua]]] \
        [list "VDDD, bias boost copies' header" [number [dict get $off off_bias_boost_ua]]] \
        [list "VDDD, rest of the bias" [number $bias_rest]] \
        [list "both supplies" [number [dict get $off off_ua]]] \
    ]] ""
    lappend text "Drain efficiency is Pout over the power from VDDPA. PAE is Pout less the carrier power that the 50 ohm source delivers into RFIN, over the power from both supplies, VDDPA and VDDD (benches/measure_pa.inc). VDDD feeds the driver, the bias and the sequencer, so PAE counts them all." ""

    # inputs
    set hd3 [worst_run [dict get $extracted runs] hd3_dbc max pa typ]
    lappend text "## Inputs" ""
    lappend text "Each input's load is given as the charge it draws over one rising edge from 0 to VDDD, divided by VDDD, from the same ports runs. RFIN and CLK are measured in power-down (before EN) and in the burst. RFIN feeds the predriver's first inverter on its own rail (VPRE), and EN, CLK and RST_N feed the sequencer's standard cells." ""
    lappend text [table {corner "RFIN, burst (fF)" "RFIN, power-down (fF)" "CLK, burst (fF)" "CLK, power-down (fF)" "EN (fF)" "RST_N (fF)"} $inputs] ""
    set edges {}
    foreach entry [dict get $extracted runs] {
        if {[dict get $entry bench] ne "pa" || [dict get $entry corner] ne "slow_hot" || [dict get $entry failed]} continue
        set settings [dict get $entry settings]
        if {$settings eq ""} { set settings "rf_edge=100p" }
        if {![regexp {^rf_edge=([0-9.]+)p$} $settings -> ramp]} continue
        lappend edges [list $ramp [format %.0f [expr {0.8*$ramp}]] [format %.2f [dict get $entry figures pout_dbm]] \
            [format %.1f [dict get $entry figures de_pct]] [format %.1f [dict get $entry figures pae_pct]]]
    }
    if {[llength $edges] < 2} { fail "[relative [dict get $extracted path]] has no pa runs at slow_hot with slower carrier edges" }
    lappend text "RFIN must be a square carrier from 0 to VDDD with a duty cycle near 50 %. The benches drive it through 50 ohm with linear ramps of 100 ps (80 ps from 10 to 90 %). Slower ramps at slow_hot, the corner with the least margin, give the figures below (pa bench, make pex, extracted core)." ""
    lappend text [table {"ramp (ps)" "10 to 90 % (ps)" "Pout (dBm)" "drain efficiency (%)" "PAE (%)"} [lsort -real -index 0 $edges]] ""
    if {[dict get $hd3 count]} {
        lappend text "The third harmonic at the antenna port is [format %.1f [dict get $hd3 value]] dBc at typ (pa bench, make pex). The specification bounds only the second." ""
    } else {
        fail "[relative [dict get $extracted path]] has no pa run at typ that prints hd3_dbc"
    }

    # stress
    lappend text "## Stress" ""
    set card [card_limits]
    set card_name "sg13_hv model card ([dict get $card file])"
    set rows {}
    foreach name {vd_peak vd_peak_reset} {
        set row [row_of $lookup $name]
        set value [dict get $row worst]
        lappend rows [list "[dict get $row about] (signoff run)" [figure_text $row] [dict get $row where] "extracted core" \
            "VDS_MAX [dict get $card VDS_MAX] V" [margin_text [dict get $card VDS_MAX] $value] "3.6 V" [margin_text 3.6 $value]]
    }
    # each peak, the card's limit it is held to, and whether the specification's 3.6 V applies
    set peaks [list \
        [list vd_peak_v "drain to source" VDS_MAX 1] \
        [list vdg_peak_v "drain to gate" VGD_MAX 0] \
        [list vgs_peak_v "gate to source and bulk" VGS_MAX 0] \
        [list vd_peak_v "drain to bulk" VDB_MAX 0]]
    set failed {}
    set drain_max 0
    foreach record [list $extracted $schematic] label {"extracted core" schematic} target {"make pex" "make corners"} {
        foreach peak $peaks {
            lassign $peak figure what limit spec
            set worst [worst_run [dict get $record runs] $figure max {} {} 0]
            if {![dict get $worst count]} { fail "[relative [dict get $record path]] has no run that prints $figure" }
            set value [dict get $worst value]
            if {$spec} { set drain_max [expr {max($drain_max, $value)}] }
            lappend rows [list "$what, every run of $target" "[number $value] V" [dict get $worst where] $label \
                "$limit [dict get $card $limit] V" [margin_text [dict get $card $limit] $value] \
                [expr {$spec ? "3.6 V" : ""}] [expr {$spec ? [margin_text 3.6 $value] : ""}]]
            foreach where [dict get $worst failed] {
                if {[list $where $target] ni $failed} { lappend failed [list $where $target] }
            }
        }
    }
    # VSWR 3:1: the vswr runs and the reset runs into the antenna, by corner
    set vswr {}
    set antenna_runs {}
    foreach entry [dict get $extracted runs] {
        if {[dict get $entry bench] eq "vswr" || ([dict get $entry bench] eq "reset" && [string match "*vswr=3*" [dict get $entry settings]])} {
            lappend antenna_runs $entry
        }
    }
    foreach corner {fast_hot ff_cold} {
        foreach figure {vd_burst_v vdg_burst_v vd_stop_v vd_conduct_v vdg_peak_v vgs_peak_v vd_peak_v} \
                what {"drain to source, steady burst" "drain to gate, steady burst" "drain to source, stop after EN falls" "drain to source while the gate is above the switch's threshold" "drain to gate, burst and stop" "gate to source, burst and stop" "drain to source, RST_N mid-burst"} \
                limit {VDS_MAX VGD_MAX VDS_MAX VDS_MAX VGD_MAX VGS_MAX VDS_MAX} {
            set benches [expr {$figure eq "vd_peak_v" ? "reset" : "vswr"}]
            set worst [worst_run $antenna_runs $figure max $benches $corner 0]
            if {![dict get $worst count]} continue
            set value [dict get $worst value]
            set spec [string match "drain to source*" $what]
            if {$spec} { set drain_max [expr {max($drain_max, $value)}] }
            lappend vswr [list $corner $what "[number $value] V" [dict get $worst where] "[number [dict get $worst least]] to [number $value] V" [dict get $worst count] \
                "$limit [dict get $card $limit] V" [margin_text [dict get $card $limit] $value] \
                [expr {$spec ? "3.6 V" : ""}] [expr {$spec ? [margin_text 3.6 $value] : ""}]]
            foreach where [dict get $worst failed] {
                if {[list $where "make pex"] ni $failed} { lappend failed [list $where "make pex"] }
            }
        }
    }
    lappend text "The switch's peaks are held to two sets of limits. The specification bounds the drain at 3.6 V, at every corner and in every transient. The kit's [dict get $card model] model card gives VDS_MAX, VGD_MAX, VGS_MAX and VGB_MAX of [dict get $card VDS_MAX], [dict get $card VGD_MAX], [dict get $card VGS_MAX] and [dict get $card VGB_MAX] V, and VDB_MAX and VSB_MAX of [dict get $card VDB_MAX] and [dict get $card VSB_MAX] V ([dict get $card file], read by make datasheet). The switch's source and bulk are both on the core's VSS, so its gate-to-source peak is also its gate-to-bulk peak and its drain peak is also its drain-to-bulk peak. A margin is the limit less the peak, and a negative one means the peak is above the limit." ""
    lappend text "The runs of make pex (commit [dict get $extracted commit]) and make corners (commit [dict get $schematic commit]) cover the pa, wake and reset benches at the corners and crossings, the stop with CLK stopped (pdown_clkstop), the stop-phase and reset-phase sweeps, the park-margin samples and, on the extracted core, the EN gap runs and the VSWR 3:1 sweep. The steady pa bench and the benches that include the stress measure print the gate-to-source peak; the wake bench prints the drain and drain-to-gate peaks only." ""
    lappend text [table {peak worst where from "card limit" "margin to card" specification "margin to specification"} $rows] ""
    if {[llength $failed]} {
        lappend text "These runs failed and are left out of the maxima above: [join [lmap entry $failed { join $entry { in } }] {, }]." ""
    }
    if {[llength $vswr]} {
        lappend text "With the antenna at VSWR 3:1 (a lumped load whose reflection has a magnitude of 0.5 at eight phases, 45 degrees apart, benches/antenna.inc), extracted core, make pex on commit [dict get $extracted commit]. The vswr bench runs a burst from EN's rise to its fall, then the stop. EN falls at a stop phase of 0 to 7 eighths of a carrier period, and the reset bench drives the same antenna with RST_N at eight phases. make pex takes the load phases with the highest drain peaks for the full stop and reset sweeps; the runs that this record holds are [join [antenna_coverage $antenna_runs] {; }]. A row's range is over its runs. While the gate is above the switch's threshold (1 uA/um on a copy of the switch, as in the wake bench) the switch conducts, and the drain must then stay at most the card's 3.0 V." ""
        lappend text [table {corner peak worst where range runs "card limit" "margin to card" specification "margin to specification"} $vswr] ""
        lappend text "The table holds only the runs of this record. Cases run outside it, and every peak still above a limit, are in the section Open items, which is the project's list of open items (signoff/pending)." ""
        if {[dict exists $data stop]} {
            set stop [dict get $data stop]
            set stop_figures [dict get $stop figures]
            lappend text [format "The stop with the highest drain peak of these runs, %s %s, is shown below from EN's fall: the drain, the switch's gate and the feed choke's current (the current in its DC resistance), from the vswr bench rerun by make datasheet on commit %s, extracted core. It printed a drain peak after EN falls of %s V, a drain peak while the gate was above the switch's threshold (%s V there) of %s V over the whole run, and %s V in the burst before the stop." \
                [dict get $stop corner] [join [dict get $stop settings] " "] [dict get $stop commit] \
                [number [dict get $stop_figures vd_stop_v]] [number [dict get $stop_figures vth_switch_v]] [number [dict get $stop_figures vd_conduct_v]] [number [dict get $stop_figures vd_burst_v]]] ""
            lappend text "!\[the stop into VSWR 3:1: drain, gate and choke current\]([relative [file join $figures stop_vswr.png] $out])" ""
        }
    } else {
        lappend text "The record of make pex holds no VSWR run." ""
    }
    set ratings [process_ratings]
    set process_name "SG13G2 Process Specification, Rev. [dict get $ratings revision], section 2.4 (HV-NMOS), read by make datasheet from the kit's libs.doc/doc/SG13G2_os_process_spec.pdf"
    lappend text "Which limit each peak is held to, and why. The drain is held to the specification's 3.6 V, [expr {$drain_max <= 3.6 ? "which every run above meets" : "which the runs above miss at [number $drain_max] V"}]. The card's VDS_MAX of [dict get $card VDS_MAX] V is the model's safe-operating bound. Where a drain margin to it is negative, the switch holds only the specification's limit, and the process specification's breakdown below is what that limit stands on." ""
    lappend text [table {rating value "what it covers" held} [list \
        [list "drain-source breakdown BVDSSNHV045" "at least [dict get $ratings bv_min] V, [dict get $ratings bv_typ] V typical" "W x L = 10 x 0.45 um, VGS = VBS = 0, at 100 pA/um" [format "by every drain peak, %.2f V above the highest, %s V" [expr {[dict get $ratings bv_min] - $drain_max}] [number $drain_max]]] \
        [list "drain junction to p-well breakdown BVNPWhv" "[dict get $ratings junction] V" "the drain-to-bulk junction" "by every drain peak"] \
        [list "gate-source rating" "at most [dict get $ratings vgs] V at 27 C" "L of [dict get $ratings lmin] um and more" [format "not applicable: the switch has L = %g um" $switch_l_um]] \
    ]] ""
    lappend text "The ratings above are from the $process_name. The drain-to-bulk junction sees the drain's own voltage, so every burst exceeds the card's VDB_MAX of [dict get $card VDB_MAX] V, which is a model bound far below the junction's breakdown of [dict get $ratings junction] V. The gate's oxide sees the drain-to-gate voltage while the drain is high and the gate-to-source voltage while the switch is on. The process specification's gate rating covers only gates of [dict get $ratings lmin] um and longer, so both are held to the card's [dict get $card VGD_MAX] V, with the margins above." ""

    # published design
    set ideal_mw [expr {0.577*0.85*0.85/15.0*1e3}]
    set shunt_pf [expr {1e12/(2*acos(-1)*900e6*5.447*15.0)}]
    set park [worst_run [dict get $extracted runs] park_margin_mv min wake]
    set threshold [worst_run [dict get $extracted runs] vth_switch_v min wake]
    set de_typ [row_of $lookup de_typ]
    set de_slow [row_of $lookup de_slow_hot]
    set hd2 [row_of $lookup hd2_typ]
    set steady [worst_run [dict get $extracted runs] vd_peak_v max pa typ]
    if {![dict get $steady count]} { fail "[relative [dict get $extracted path]] has no pa run at typ" }
    lappend text "## Changes from the published design" ""
    lappend text "The technique is the class-E stage with a sub-threshold gate pre-bias from a resistive divider, published in 0.35 um at 2.5 V in \"Class-E Amplifier Design Improvements for GSM Frequencies\" (Z. Nadir, F. Touati). The published values below are from its section 2.1 (equations 1 to 9 and Table 1), its section 3.2 and its Table 2. The Goolark values are those of the cells and of the records named above." ""
    lappend text [table {"" "published, 0.35 um" Goolark} [list \
        [list "drain supply" "2.5 V" "VDDPA 0.85 to 0.95 V"] \
        [list "output power" "20 dBm (100 mW) as the target" "at least 10 dBm, [figure_text [row_of $lookup pout_slow_hot]] at slow_hot"] \
        [list "class-E load" "36.06 ohm" "about 15 ohm"] \
        [list "shunt capacitance" "0.9 pF" [format "%.2f pF nominal, about 1.05 pF of it switch drain" $shunt_pf]] \
        [list "switch" "one device" [format "sg13_hv, %g mm in 20 instances, L = %g um" [expr {$switch_um/1000.0}] $switch_l_um]] \
        [list "series branch" "C1 1.46 pF, L2 31.9 nH" "C1 84 pF, L2 4.5 nH"] \
        [list "feed" "30 uH choke" "68 nH with 0.3 ohm"] \
        [list "matching" "L-match, 3.97 nH and 2.2 pF, 50 to 36 ohm" "L-match, 2 nH and 0.5 pF, with a 2 nH and 3.9 pF trap at 1.8 GHz"] \
        [list "gate bias" "divider of 4 kohm and 2 kohm" "rppd divider (121 ohm and about 51 kohm) on a replica of the switch"] \
        [list "gate low level" "set by the drive coupling" "clamped to the park voltage VB"] \
        [list "drain efficiency" "64.5 % basic, 67.1 % modified" "[figure_text $de_typ] at typ, [figure_text $de_slow] at slow_hot"] \
    ]] ""
    lappend text [format "The supply is the first change. The ideal class-E drain peaks at 3.56 VDD, which is 8.9 V at 2.5 V and 3.38 V at 0.95 V, so VDDPA is kept under 1 V to stay within the sg13_hv ratings and the 3.6 V limit. The recorded peaks are lower still (see Stress), because the 68 nH feed is far from a choke and the network was tuned with it in place. At typ the steady drain peak is %.2f V, %.2f times VDDPA (make pex, pa bench)." \
        [dict get $steady value] [expr {[dict get $steady value]/0.9}]] ""
    lappend text [format "The load follows from P = 0.577 VDD^2/R (section 2.1, equation 1). At 0.85 V a load of 15 ohm gives %.1f mW (%.1f dBm) ideal, which leaves room for the switch and coil losses above the 10 dBm asked. The published design, aiming at 100 mW from 2.5 V, needed 36.06 ohm." $ideal_mw [expr {10*log10($ideal_mw)}]] ""
    lappend text [format "The class-E shunt capacitance is 1/(5.447 w R) (equation 7), %.2f pF at 15 ohm against 0.9 pF at 36 ohm. It must absorb the switch's drain capacitance, and that bounds the switch width. The 3 mm switch brings about 1.05 pF at 1.5 V, half of the budget, and the drawn drain wiring about 1.04 pF, most of it the Metal2 straps that carry the sources' current beside the drain lines (doc/layout.md). The shunt MIM (0.71 pF) is what was left when the network was tuned in the transient on the extracted core. A switch much wider would need the whole budget and leave nothing to tune." $shunt_pf] ""
    lappend text "The L-match is redesigned for the 50 to 15 ohm step. Its shunt arm is mostly the second-harmonic trap (2 nH with 3.9 pF, series resonant at 1.8 GHz), which looks like 5.2 pF at 900 MHz, so Cm is only 0.5 pF. The trap holds the second harmonic at [figure_text $hd2] at typ ([dict get $hd2 limit])." ""
    lappend text [format "The divider is resized for the sg13_hv threshold. The published divider (4 kohm and 2 kohm) is a plain voltage division. The threshold of this switch at 1 uA/um moves from %.2f to %.2f V over the corners and crossings (make pex, wake bench), more than the park window allows, so here the divider hangs from a diode-connected replica of the switch. A sink pulls a fixed share of the replica current through the top resistor, so VB tracks the switch threshold over process and temperature. On the extracted core it parks the gate %.1f to %.1f mV below the switch threshold at the first drive edge, %s the 20 to 80 mV that the design aims at." \
        [dict get $threshold least] [dict get $threshold greatest] [dict get $park least] [dict get $park greatest] \
        [expr {[dict get $park least] >= 20 && [dict get $park greatest] <= 80 ? "inside" : "not inside"}]] ""
    lappend text "The clamp is new. With a bare coupled gate the 1.2 V drive swings about the park voltage, so the high level gives only about 0.45 V of overdrive for the class-E peak current at slow_hot, and the low level near 0 V puts about 3.5 V across the drain and gate at fast_hot (design review, findings 1 and 2). The clamp (an sg13_hv NMOS from VB to the gate, its gate on the drain) conducts while the drain is high and holds the gate's low level at VB. The whole coupled swing then lands above the park voltage." ""

    # pending
    lappend text "## Open items" ""
    if {[llength [dict get $data pending]]} {
        lappend text "signoff/pending lists the rows not met yet and the parts not built yet. It reads as follows when this datasheet was generated." ""
        lappend text [table {item reason} [dict get $data pending]] ""
    } else {
        lappend text "signoff/pending lists the rows not met yet and the parts not built yet. It held no item when this datasheet was generated: every row of the specification is built and met in the sign-off run above." ""
    }
    return [join $text \n]
}

proc datasheet::main {arguments} {
    variable root
    set records [file join $root doc runs]
    set out [file join $root doc]
    set reuse 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --records { set arguments [lassign $arguments records]; set records [file normalize $records] }
            --out { set arguments [lassign $arguments out]; set out [file normalize $out] }
            --reuse-run { set reuse 1 }
            default { fail "usage: tclsh scripts/datasheet.tcl \[--records FOLDER\] \[--out FOLDER\] \[--reuse-run\]" }
        }
    }
    if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (apt-get install gnuplot-nox)" }
    set data [load $records]

    source [file join $root scripts plot_figures.tcl]
    set work [file join $root build datasheet]
    set figures [file join $out figures]
    file mkdir $work $figures
    set run [expr {$reuse ? [plot::waveform_reuse $root] : [plot::waveform_run $root]}]
    plot::waveforms $run [file join $figures burst_waveforms.png] $work
    set worst_stop [worst_run [dict get $data extracted runs] vd_stop_v max vswr {} 0]
    if {![dict get $worst_stop count]} { fail "the record of make pex has no vswr run that prints vd_stop_v" }
    set stop_case [lassign [dict get $worst_stop where] - stop_corner]
    set stop [expr {$reuse ? [plot::stop_reuse $root $stop_corner $stop_case] : [plot::stop_run $root $stop_corner $stop_case]}]
    plot::stop $stop [file join $figures stop_vswr.png] $work
    dict set data stop $stop
    dict set data power [power_runs]

    set curves [dict get $data curves]
    set points [dict get $data points]
    plot::supply [dict get $curves rows] [dict get $points rows] [file join $figures supply_sweep.png] $work \
        "model (make model, commit [dict get $curves commit]) and transistors (extracted core, commit [dict get $points commit])"
    set envelope [dict get $data envelope]
    set typ {}
    foreach row [dict get $envelope rows] { if {[dict get $row corner] eq "typ"} { lappend typ $row } }
    if {![llength $typ]} { fail "[relative [dict get $envelope path]] holds no typ rows" }
    plot::envelope $typ [file join $figures envelope.png] $work \
        "typ, transistors (extracted core) and model, make model on commit [dict get $envelope commit]"

    set text [compose $data $run $out]
    set path [file join $out datasheet.md]
    set stream [open $path w]
    puts $stream $text
    close $stream
    puts "wrote [relative $path] and its figures in [relative $figures]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        set message [lindex [split $message \n] 0]
        if {![string match datasheet:* $message]} { set message "datasheet: $message" }
        puts stderr $message
        exit 1
    }
}
