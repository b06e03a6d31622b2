# make pex: pa_core extracted by Magic (capacitance only) into build/pex/pa_core.spice,
# with the schematic's port order, and a top level that uses it
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech
set gds [file join $root build gds pa_core.gds]
set folder [file join $root build pex]
if {![file exists $gds]} { error "no $gds: run make layout first" }
file delete -force $folder
file mkdir $folder

# Magic
set raw [file join $folder pa_core.magic.spice]
set ::env(PEX_GDS) $gds
set ::env(PEX_SPICE) $raw
cd $folder
if {[catch {exec magic -dnull -noconsole -rcfile $kit/magic/ihp-sg13g2.magicrc \
        [file join $root layout extract.tcl] < /dev/null >& magic.log} message]} {
    error "magic failed: $message (see $folder/magic.log)"
}
cd $root
if {![file exists $raw]} { error "magic wrote no $raw (see $folder/magic.log)" }

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Magic writes one device for all parallel fingers, with M, which keeps the
# core's runs near the schematic's CPU time. Its areas and perimeters are the
# layout's, so the kit must not add its pre-layout overlap and fringe.
set text [read_text $raw]
regsub -all -line {^(X\S+ .* sg13_(?:lv|hv)_[np]mos .*)$} $text {\1 pre_layout=0} text

# Magic gives each rppd body (the salicide-blocked poly between the heads) a
# node of its own and hangs the body's capacitances on it; with no DC path the
# node makes the operating point singular. The body is the resistor itself, so
# each capacitance on it is split in half onto the two heads (the pi model of a
# resistor with distributed capacitance).
set ext [read_text [file join $folder pa_core_flat.ext]]
set alias [dict create]
proc canonical {name} {
    global alias
    while {[dict exists $alias $name]} { set name [dict get $alias $name] }
    return $name
}
foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $ext] {
    set ra [canonical $a]
    set rb [canonical $b]
    if {$ra ne $rb} { dict set alias $rb $ra }
}
# the name Magic chose in the SPICE file for each class of equivalent names
set spice_nodes [dict create]
foreach line [split $text \n] {
    if {[regexp {^[CXR]} $line]} {
        foreach token [lrange $line 1 end] {
            if {[string first = $token] < 0} { dict set spice_nodes $token 1 }
        }
    }
}
set spice_name [dict create]
foreach name [concat [dict keys $spice_nodes] [dict keys $alias]] {
    set root_name [canonical $name]
    if {[dict exists $spice_nodes $name] && ![dict exists $spice_name $root_name]} {
        dict set spice_name $root_name $name
    }
}
set heads [dict create]
foreach line [regexp -all -inline -line {^device rsubckt rppd .*$} $ext] {
    set quoted [regexp -all -inline {"[^"]+"} $line]
    if {[llength $quoted] != 4} { error "pa_core_flat.ext: unexpected rppd device line: $line" }
    set names {}
    foreach q $quoted { lappend names [string trim $q \"] }
    set body [lindex $names 1]
    set ends {}
    foreach head [lrange $names 2 3] {
        set root_name [canonical $head]
        if {![dict exists $spice_name $root_name]} { error "rppd head $head is not in the SPICE netlist" }
        lappend ends [dict get $spice_name $root_name]
    }
    dict set heads $body $ends
}
proc femto {value} {
    if {$value eq "0"} { return 0.0 }
    if {![regexp {^([0-9.eE+-]+)f$} $value -> number]} { error "unexpected capacitance $value" }
    return $number
}
set lines {}
set split_count 0
foreach line [split $text \n] {
    if {[regexp {^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name a b value]} {
        set as [expr {[dict exists $heads $a] ? [dict get $heads $a] : [list $a]}]
        set bs [expr {[dict exists $heads $b] ? [dict get $heads $b] : [list $b]}]
        if {[llength $as] > 1 || [llength $bs] > 1} {
            set share [expr {[femto $value] / ([llength $as] * [llength $bs])}]
            set k 0
            foreach x $as {
                foreach y $bs {
                    if {$x ne $y} { lappend lines "${name}_[incr k] $x $y [format %.6g [expr {$share * 1e-15}]]" }
                }
            }
            incr split_count
            continue
        }
    }
    lappend lines $line
}
set text [join $lines \n]
foreach line [split $text \n] {
    foreach token [lrange $line 1 end] {
        if {[dict exists $heads $token]} { error "rppd body $token is still in the netlist" }
    }
}
puts "split [dict size $heads] rppd bodies' capacitances ($split_count capacitors) onto their heads"

# schematic port order around Magic's own
if {![regexp -line {^\.subckt\s+pa_core_flat\s+(.*)$} $text -> magic_ports]} {
    error "$raw has no .subckt pa_core_flat"
}
regsub -all -line {\+} $magic_ports {} magic_ports
if {![regexp -line {^\.subckt\s+pa_core\s+(.*)$} [read_text [file join $root cells pa_core.sp]] -> ports]} {
    error "cells/pa_core.sp has no .subckt pa_core"
}
foreach port $ports {
    if {[lsearch -exact $magic_ports $port] < 0} { error "the extracted core has no port $port" }
}
set stream [open [file join $folder pa_core.spice] w]
puts $stream "* pa_core extracted by Magic, capacitance only: generated by scripts/pex.tcl (make pex)"
puts $stream [string trim $text]
puts $stream "\n.subckt pa_core $ports\nXEXT $magic_ports pa_core_flat\n.ends pa_core"
close $stream

# top level with the extracted core in place of its schematic
set stream [open [file join $folder goolark.sp] w]
puts $stream "* Goolark top level with the extracted core: generated by scripts/pex.tcl (make pex)"
puts $stream [spice::top_text [file join $root build pex pa_core.spice]]
close $stream
puts "wrote [file join $folder pa_core.spice] and [file join $folder goolark.sp]"
