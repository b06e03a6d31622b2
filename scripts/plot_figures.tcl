# Datasheet plots with gnuplot, and the ngspice run behind the waveform plot

namespace eval plot {
    variable period_ns [expr {1e9/900e6}]
}

# Commit of the work tree, as the corner and sign-off records name it
proc plot::commit {root} {
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[exec git -C $root status --porcelain -- cells benches layout model rtl scripts] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# The pa bench with a wrdata line for the drain and gate, run through the
# project's own runner on the extracted core. The copy of the deck has its
# includes made absolute, so that it can sit under build/.
# A bench copied into build/datasheet as NAME.sp, its includes made absolute,
# with SAVES added to its one save line and the TAIL lines before its .end
proc plot::deck_copy {root bench name saves tail} {
    set path [file join $root benches $bench.sp]
    set stream [open $path]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    set deck {}
    set saved 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> include]} {
            set line ".include [file normalize [file join [file dirname $path] $include]]"
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp {^save } $line]} {
            if {$saves ne ""} { append line " $saves" }
            incr saved
        }
        lappend deck $line
    }
    if {$saves ne "" && $saved != 1} { error "datasheet: benches/$bench.sp has $saved save lines, not one" }
    set folder [file join $root build datasheet]
    file mkdir $folder
    set copy [file join $folder $name.sp]
    set stream [open $copy w]
    puts $stream [join [concat $deck $tail [list .end]] \n]
    close $stream
    return $copy
}

proc plot::waveform_run {root} {
    if {![file exists [file join $root build pex pa_core.spice]]} {
        error "datasheet: no build/pex/pa_core.spice for the waveform run: run make seq extract first"
    }
    if {![file exists [file join $root build pa_seq pa_seq.spice]]} {
        error "datasheet: no build/pa_seq/pa_seq.spice for the waveform run: run make seq first"
    }
    set ::env(GOOLARK_NETLIST) extracted
    source [file join $root scripts spice.tcl]

    set copy [deck_copy $root pa pa_waveform {} [list ".control" "set wr_singlescale" "wrdata waveforms.txt v(xpa.d) v(xpa.g)" ".endc"]]

    set commit [commit $root]
    set figures [spice::run $copy typ]
    set run [file join $root build run pa_waveform-typ-pex]
    set data [file join $run waveforms.txt]
    if {![file exists $data]} { error "datasheet: the waveform run wrote no $data" }
    set stream [open [file join $run commit.txt] w]
    puts $stream $commit
    close $stream
    return [dict create data $data commit $commit figures $figures]
}

# A finished waveform run kept from an earlier make datasheet, with its commit
proc plot::waveform_reuse {root} {
    set run [file join $root build run pa_waveform-typ-pex]
    foreach file {waveforms.txt commit.txt run.log} {
        if {![file exists [file join $run $file]]} {
            error "datasheet: no earlier waveform run to reuse ([file join build run pa_waveform-typ-pex $file] missing)"
        }
    }
    set stream [open [file join $run commit.txt]]
    set commit [string trim [read $stream]]
    close $stream
    set stream [open [file join $run run.log]]
    set log [read $stream]
    close $stream
    source [file join $root scripts spice.tcl]
    set figures [spice::figures $log [file join $run run.log] 0]
    return [dict create data [file join $run waveforms.txt] commit $commit figures $figures]
}

# The stop into the VSWR 3:1 antenna at one corner, load phase and stop phase
# (the worst stop of make pex), with the drain, the gate and the choke's
# current written out. The choke's current is that of its DC resistance,
# (v(xpa.xchoke.mid) - v(xpa.dpin))/rdc, with rdc read from cells/goolark.sp.
proc plot::stop_run {root corner settings} {
    set ::env(GOOLARK_NETLIST) extracted
    source [file join $root scripts spice.tcl]
    set stream [open [file join $root cells goolark.sp]]
    set top [read $stream]
    close $stream
    if {![regexp -line {^XCHOKE\s+\S+\s+DPIN\s+ind_q10\s+l=\S+\s+rdc=(\S+)\s*$} $top -> rdc]} {
        error "datasheet: cells/goolark.sp has no XCHOKE line with its rdc for the stop plot"
    }
    set rdc [string map {m e-3 u e-6} $rdc]
    set overrides [dict create]
    foreach setting $settings {
        if {![regexp {^(\w+)=(\S+)$} $setting -> name value]} { error "datasheet: stop run setting '$setting' is not name=value" }
        dict set overrides $name $value
    }

    set copy [deck_copy $root vswr vswr_stop "v(xpa.xchoke.mid) v(xpa.dpin)" \
        [list ".control" "let i_choke_ma = 1e3*(v(xpa.xchoke.mid) - v(xpa.dpin))/$rdc" \
            "set wr_singlescale" "wrdata stop.txt v(en) v(xpa.d) v(xpa.g) i_choke_ma" ".endc"]]

    set figures [spice::run $copy $corner $overrides]
    set data [file join $root build run vswr_stop-$corner-pex stop.txt]
    if {![file exists $data]} { error "datasheet: the stop run wrote no $data" }
    set commit [commit $root]
    set stream [open [file join [file dirname $data] case.txt] w]
    puts $stream [list $commit $corner $settings]
    close $stream
    return [dict create data $data commit $commit figures $figures corner $corner settings $settings]
}

# A finished stop run kept from an earlier make datasheet
proc plot::stop_reuse {root corner settings} {
    set run [file join $root build run vswr_stop-$corner-pex]
    foreach file {stop.txt case.txt run.log} {
        if {![file exists [file join $run $file]]} {
            error "datasheet: no earlier stop run to reuse ([file join build run vswr_stop-$corner-pex $file] missing)"
        }
    }
    set stream [open [file join $run case.txt]]
    lassign [string trim [read $stream]] commit kept_corner kept_settings
    close $stream
    if {$kept_corner ne $corner || $kept_settings ne $settings} {
        error "datasheet: the kept stop run is of $kept_corner $kept_settings, not of the worst stop $corner $settings"
    }
    set stream [open [file join $run run.log]]
    set log [read $stream]
    close $stream
    source [file join $root scripts spice.tcl]
    set figures [spice::figures $log [file join $run run.log] 0]
    return [dict create data [file join $run stop.txt] commit $commit figures $figures corner $corner settings $settings]
}

# The stop's drain, gate and choke current from EN's fall
proc plot::stop {run png folder} {
    set figures [dict get $run figures]
    if {![dict exists $figures t_vswr_off]} { error "datasheet: the stop run printed no t_vswr_off" }
    set off_ns [expr {[dict get $figures t_vswr_off]*1e9}]
    set title [format "stop into VSWR 3:1, %s %s, extracted core, commit %s (drain peak after EN falls %.2f V)" \
        [dict get $run corner] [join [dict get $run settings] " "] [dict get $run commit] [dict get $figures vd_stop_v]]
    set script [terminal $png]
    append script "
set title '$title' font 'DejaVu Sans,9'
set xlabel 'time from EN falling (ns)'
set ylabel 'voltage (V)'
set y2label 'choke current (mA)'
set ytics nomirror
set y2tics
set xrange \[-10:50\]
set key below horizontal
plot '[dict get $run data]' using (\$1*1e9-$off_ns):3 with lines lw 2 title 'v(xpa.d), drain', \\
     '' using (\$1*1e9-$off_ns):4 with lines lw 2 title 'v(xpa.g), gate', \\
     '' using (\$1*1e9-$off_ns):2 with lines lw 1 title 'v(en)', \\
     '' using (\$1*1e9-$off_ns):5 axes x1y2 with lines lw 2 title 'choke current (right)'
"
    gnuplot $script $folder stop
}

proc plot::gnuplot {script folder name} {
    set path [file join $folder $name.gp]
    set stream [open $path w]
    puts $stream $script
    close $stream
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "datasheet: gnuplot failed on $path: [lindex [split [string trim $message] \n] 0]"
    }
}

proc plot::terminal {png} {
    return "set terminal png size 800,500 font 'DejaVu Sans,10' noenhanced\nset output '$png'\nset grid lt 1 lc rgb '#e0e0e0'"
}

# Rows of a table of dicts as a whitespace data file, one block per series
proc plot::data_file {path blocks columns} {
    set stream [open $path w]
    foreach rows $blocks {
        foreach row $rows {
            puts $stream [join [lmap column $columns { dict get $row $column }] " "]
        }
        puts $stream "\n"
    }
    close $stream
}

# Drain and gate over the last four carrier periods of the steady burst
proc plot::waveforms {run png folder} {
    variable period_ns
    set stream [open [dict get $run data]]
    set stop 0.0
    while {[gets $stream line] >= 0} {
        if {[scan $line %g time] == 1} { set stop $time }
    }
    close $stream
    set stop_ns [expr {$stop*1e9}]
    set from_ns [expr {$stop_ns - 4*$period_ns}]

    set figures [dict get $run figures]
    set title [format "pa bench at typ, extracted core, commit %s (Pout %.2f dBm, DE %.1f %%)" \
        [dict get $run commit] [dict get $figures pout_dbm] [dict get $figures de_pct]]
    set script [terminal $png]
    append script "
set title '$title'
set xlabel 'time (ns)'
set ylabel 'voltage (V)'
set xrange \[$from_ns:$stop_ns\]
set key below horizontal
plot '[dict get $run data]' using (\$1*1e9):2 with lines lw 2 title 'v(xpa.d), drain', \\
     '' using (\$1*1e9):3 with lines lw 2 title 'v(xpa.g), gate'
"
    gnuplot $script $folder waveforms
}

# Model curves against VDDPA with the transistor points over them
proc plot::supply {curves points png folder title} {
    set series {tt_cold typ tt_hot}
    set colors {tt_cold #1f77b4 typ #2ca02c tt_hot #d62728}
    set curve_blocks [lmap corner $series {
        set rows {}
        foreach row $curves { if {[dict get $row corner] eq $corner} { lappend rows $row } }
        set rows
    }]
    set point_blocks {}
    foreach corner $series {
        foreach fitted {1 0} {
            set rows {}
            foreach row $points {
                if {[dict get $row corner] eq $corner && [dict get $row fitted] == $fitted} { lappend rows $row }
            }
            lappend point_blocks $rows
        }
    }
    foreach corner $series rows $curve_blocks {
        if {![llength $rows]} { error "datasheet: the model's curves hold no $corner rows" }
    }
    foreach corner $series {fitted held} $point_blocks {
        if {![llength $fitted] || ![llength $held]} { error "datasheet: the model's points hold no fitted and held-out $corner rows" }
    }
    set curve_data [file join $folder supply_curves.dat]
    set point_data [file join $folder supply_points.dat]
    data_file $curve_data $curve_blocks {vddpa_v pout_dbm de_pct}
    data_file $point_data $point_blocks {vddpa_v pout_dbm de_pct}

    set script [terminal $png]
    append script "
set multiplot layout 1,2 title '$title'
set xlabel 'VDDPA (V)'
set xtics 0.05
set key bottom right opaque
"
    foreach {column label} {2 {Pout (dBm)} 3 {drain efficiency (%)}} {
        append script "set ylabel '$label'\nplot "
        set marks [expr {$column == 2}]
        set terms {}
        set index 0
        foreach corner $series {
            set temp [dict get [lindex [lindex $curve_blocks $index] 0] temp_c]
            set color [dict get $colors $corner]
            lappend terms "'$curve_data' index $index using 1:$column with lines lw 2 lc rgb '$color' title '$corner, [format %g $temp] C, model'"
            set fitted [expr {$marks && $index == 0 ? "title 'transistors, fitted'" : "notitle"}]
            set held [expr {$marks && $index == 0 ? "title 'transistors, held out'" : "notitle"}]
            lappend terms "'$point_data' index [expr {2*$index}] using 1:$column with points pt 7 ps 1.2 lc rgb '$color' $fitted"
            lappend terms "'$point_data' index [expr {2*$index + 1}] using 1:$column with points pt 6 ps 1.6 lw 2 lc rgb '$color' $held"
            incr index
        }
        append script [join $terms ", \\\n     "] \n
    }
    append script "unset multiplot\n"
    gnuplot $script $folder supply
}

# Output power per carrier period after DRV_EN is set and after BIAS_EN falls
proc plot::envelope {rows png folder title} {
    set peak -1e9
    set blocks {}
    foreach event {wake stop} {
        set block {}
        foreach row $rows {
            if {[dict get $row event] ne $event} continue
            lappend block $row
            set peak [expr {max($peak, [dict get $row transistor_pout_dbm], [dict get $row model_pout_dbm])}]
        }
        if {![llength $block]} { error "datasheet: the envelope record holds no $event rows" }
        lappend blocks $block
    }
    set data [file join $folder envelope.dat]
    data_file $data $blocks {time_ns transistor_pout_dbm model_pout_dbm}

    set script [terminal $png]
    append script "
set multiplot layout 1,2 title '$title'
set ylabel 'Pout over one carrier period (dBm)'
set yrange \[[expr {floor($peak) - 40}]:[expr {ceil($peak) + 3}]\]
"
    foreach index {0 1} label {"wake-up" "stop"} key {"bottom right" "top right"} \
            axis {"time from the CLK edge that sets DRV_EN (ns)" "time from BIAS_EN falling (ns)"} {
        append script "set title '$label'\nset xlabel '$axis'\nset key $key opaque\n"
        append script "plot '$data' index $index using 1:3 with lines lw 2 lc rgb '#ff7f0e' title 'model', \\\n"
        append script "     '' index $index using 1:2 with points pt 7 ps 0.9 lc rgb '#1f77b4' title 'transistors, extracted core'\n"
    }
    append script "unset multiplot\n"
    gnuplot $script $folder envelope
}
