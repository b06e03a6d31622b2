# ngspice runs of the benches at one corner, outside signoff

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    # schematic, or extracted for the core from make pex
    variable netlist [expr {[info exists ::env(GOOLARK_NETLIST)] ? $::env(GOOLARK_NETLIST) : "schematic"}]
    if {$netlist ni {schematic extracted}} { error "GOOLARK_NETLIST must be schematic or extracted, not $netlist" }
}

# What a figure came from, for the lines that print it
proc spice::origin {} {
    variable netlist
    return [expr {$netlist eq "extracted" ? "extracted core" : "schematic"}]
}

# The corner that signoff gives a command bench, from its environment
proc spice::signoff_corner {} {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set: run this under signoff" }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} { error "cannot read $name $::env($name)" }
    }
    return [dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
                vdd $::env(SIGNOFF_VDD) vddd $::env(SIGNOFF_VDDD) temp $::env(SIGNOFF_TEMP) \
                header $::env(SIGNOFF_HEADER) core $::env(SIGNOFF_NETLIST)]
}

# Top level as one text, its includes absolute, with the given core netlist in
# place of the core's schematic and the given sequencer netlist (by default
# the mapped one)
proc spice::top_text {core {sequencer build/pa_seq/pa_seq.spice}} {
    variable root
    set lines {}
    foreach file [list cells/pa_driver.sp cells/pa_switch.sp cells/pa_match.sp cells/inductor.sp $sequencer] {
        lappend lines ".include [file join $root $file]"
    }
    lappend lines ".include $core"
    set stream [open [file join $root cells goolark.sp]]
    foreach line [split [read $stream] \n] {
        if {[regexp -nocase {^\s*\.include} $line] || [string match "\* Goolark*" $line]} continue
        lappend lines $line
    }
    close $stream
    return [join $lines \n]
}

# The includes that stand for one include of the deck: with the extracted
# core, the top level and the core come from build/pex
proc spice::includes {path} {
    variable root
    variable netlist
    if {$netlist eq "schematic"} { return [list $path] }
    set pex [file join $root build pex]
    set core [file join $pex pa_core.spice]
    if {![file exists $core]} { error "no $core: run make pex first" }
    switch -- $path \
        [file join $root cells goolark.sp] { return [list [file join $pex goolark.sp]] } \
        [file join $root cells pa_core.sp] {
            return [list [file join $root cells pa_driver.sp] [file join $root cells pa_switch.sp] $core]
        }
    return [list $path]
}

# Corners of the locked limits, read from its [[corner]] tables
proc spice::locked_corners {} {
    variable root
    set path [file join $root signoff goolark.limits.toml]
    set stream [open $path]
    set text [read $stream]
    close $stream

    set corners [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "\[\[corner\]\]"} {
            if {$current ne ""} { dict set corners [dict get $current name] $current }
            set current [dict create res typ cap typ vddd 1.2]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} { dict set corners [dict get $current name] $current }
            set current ""
            continue
        }
        if {$current eq "" || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: cannot read corner line '$line'"
        }
        if {$key eq "params"} {
            if {![regexp {vddd\s*=\s*([0-9.]+)} $value -> volts]} {
                error "$path: corner params without vddd: '$line'"
            }
            dict set current vddd $volts
        } else {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$current ne ""} { dict set corners [dict get $current name] $current }
    foreach name {typ slow_hot slow_cold fast_hot} {
        if {![dict exists $corners $name]} { error "$path: no corner $name" }
    }
    return $corners
}

# The locked corners and the crossings of the specification's ranges
proc spice::corners {} {
    set corners [locked_corners]
    dict set corners ff_cold [dict create name ff_cold process ff vdd 0.95 temp -40 res bcs cap bcs vddd 1.26]
    dict set corners ff_hot_low [dict create name ff_hot_low process ff vdd 0.85 temp 85 res bcs cap bcs vddd 1.14]
    dict set corners ss_hot_typcap [dict create name ss_hot_typcap process ss vdd 0.85 temp 85 res typ cap typ vddd 1.14]
    dict set corners ff_hot_wcscap [dict create name ff_hot_wcscap process ff vdd 0.95 temp 85 res wcs cap wcs vddd 1.26]
    dict set corners ss_hot_bcscap [dict create name ss_hot_bcscap process ss vdd 0.85 temp 85 res bcs cap bcs vddd 1.14]
    return $corners
}

proc spice::header {corner} {
    variable models
    if {[dict exists $corner header]} {
        return ".include [dict get $corner header]\n.include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }

    # a mismatch sample takes the kit's mismatch sections and a fixed seed
    set suffix ""
    if {[dict exists $corner seed]} {
        set seed [dict get $corner seed]
        if {![string is integer -strict $seed] || $seed < 1} { error "seed must be a positive integer, not '$seed'" }
        set suffix _mismatch
    }
    set lines {}
    foreach {file section} [list cornerMOSlv.lib mos_[dict get $corner process] \
                                cornerMOShv.lib mos_[dict get $corner process] \
                                cornerRES.lib res_[dict get $corner res] \
                                cornerCAP.lib cap_[dict get $corner cap]] {
        lappend lines ".lib [file join $models $file] $section$suffix"
    }
    if {$suffix ne ""} { lappend lines ".option seed=$seed" }
    lappend lines ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines \n]
}

proc spice::spiceinit {folder} {
    variable osdi
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set num_threads=1"
    puts $stream "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $stream "osdi [file join $osdi $model.osdi]"
    }
    close $stream
}

# Deck text with its includes made absolute, its title first, the corner after it
# and the supply parameters last, where they override the deck's defaults
proc spice::compose {deck corner overrides} {
    set stream [open $deck]
    set lines [split [read $stream] \n]
    close $stream

    set folder [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [file normalize [file join $folder $path]]
            if {[dict exists $corner core] && $path eq [file join $spice::root cells goolark.sp]} {
                set line [top_text [dict get $corner core] {*}[expr {[dict exists $corner sequencer] ? [list [dict get $corner sequencer]] : {}}]]
            } else {
                set paths [includes $path]
                set line [join [lmap path $paths {format ".include %s" $path}] \n]
            }
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend body $line
    }

    set params [dict merge [dict create vdd [dict get $corner vdd] vddd [dict get $corner vddd]] $overrides]
    set tail {}
    dict for {name value} $params { lappend tail ".param $name=$value" }
    return [join [list [lindex $lines 0] [header $corner] {*}$body {*}$tail .end] \n]
}

# Runs one deck, returns a dict of the figures it printed; any error stops
proc spice::run {deck cornername {overrides {}} {tag ""}} {
    variable root
    set corners [corners]
    if {![dict exists $corners $cornername]} {
        error "no corner $cornername; there are [dict keys $corners]"
    }
    set corner [dict get $corners $cornername]
    if {[dict exists $overrides seed]} {
        dict set corner seed [dict get $overrides seed]
        dict unset overrides seed
    }
    set name [file rootname [file tail $deck]]
    variable netlist
    set folder [file join $root build run $name-$cornername$tag[expr {$netlist eq "extracted" ? "-pex" : ""}]]
    file delete -force $folder
    return [run_in $deck $corner $overrides $folder]
}

# Runs one deck at a corner given as a dict, in the given folder
proc spice::run_in {deck corner overrides folder} {
    file mkdir $folder
    spiceinit $folder

    set stream [open [file join $folder run.sp] w]
    puts $stream [compose $deck $corner $overrides]
    close $stream

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    set stream [open [file join $folder run.log]]
    set log [read $stream]
    close $stream
    return [figures $log [file join $folder run.log] $status]
}

# Figures from an ngspice log: every 'name = number' line, last value wins,
# and operating_point, the way ngspice found the run's operating point
proc spice::figures {log where status} {
    set stepping {(?i)\m(gmin|source) step(ping)?\M|further gmin increment}
    foreach line [split $log \n] {
        if {[regexp $stepping $line]} continue
        foreach pattern {{^\s*Error\M} {\mfailed!?\s*$} {[Tt]imestep too small}
                         {simulation\(s\) aborted} {no such vector}} {
            if {[regexp $pattern $line]} {
                error "ngspice: [string trim $line] (see $where)"
            }
        }
    }
    if {$status != 0 && ![regexp {Simulation executed} $log]} {
        error "ngspice exited with an error (see $where)"
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    dict set values operating_point [operating_point $log $where]
    return $values
}

# How ngspice found each operating point of a log: "direct" when no search was
# needed, else the stepping that ended each search. A transient fallback is an
# error, since it can leave latches and floating nodes anywhere.
proc spice::operating_point {log where} {
    set methods {}
    set searching 0
    foreach line [split $log \n] {
        if {[regexp -nocase {starting (dynamic |true |spice3 )?(gmin|source) stepping|transient op started} $line]} {
            set searching 1
        } elseif {[regexp -nocase {(dynamic |true |spice3 )?(gmin|source) stepping completed} $line -> kind type]} {
            if {!$searching} { error "ngspice: '[string trim $line]' without a search before it (see $where)" }
            lappend methods [string tolower "$kind$type stepping"]
            set searching 0
        } elseif {[regexp -nocase {transient op finished} $line]} {
            error "ngspice found the operating point only through the transient fallback (see $where)"
        }
    }
    if {$searching} { error "ngspice started an operating-point search that never ended (see $where)" }
    if {$methods eq {}} { return direct }
    return [join $methods ", "]
}

# Vectors that a deck's measure includes read but its save line leaves out.
# ngspice would stop only at the first of them, at the end of a long run.
proc spice::unsaved {deck} {
    set stream [open $deck]
    set text [read $stream]
    close $stream
    set saved {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*save\s+(.*)$} $line -> list]} {
            set found 1
            foreach vector [regexp -all -inline {[vi]\([^()]+\)} [string tolower $list]] {
                lappend saved $vector
            }
        }
    }
    if {!$found} { error "$deck has no save line" }

    set read {}
    foreach {line name} [regexp -all -inline -line {^\s*\.include\s+(\S*measure_\S+)\s*$} $text] {
        set path [file join [file dirname $deck] $name]
        if {![file exists $path]} { error "$deck includes $name, which does not exist" }
        set stream [open $path]
        set measures [read $stream]
        close $stream
        foreach vector [regexp -all -inline {\m[vi]\([^()]+\)} [string tolower $measures]] {
            if {$vector ni $read} { lappend read $vector }
        }
    }
    set missing {}
    foreach vector $read {
        if {$vector ni $saved} { lappend missing $vector }
    }
    return $missing
}
