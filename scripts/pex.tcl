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

# Switch and clamp instances
# The kit's sg13_hv model adds its gate resistance rgo once per instance, so
# a merged device (the switch as one device of M=300, the clamp as M=40)
# would lose most of it. Their fingers are regrouped from their positions in
# the .ext file into the schematic's instances (w and ng each), with the
# areas and perimeters summed per group.
set schematic_text [read_text [file join $root cells pa_switch.sp]]
proc node {port} {
    global spice_name
    set root_name [canonical $port]
    if {![dict exists $spice_name $root_name]} { error "the extracted core has no net $port" }
    return [dict get $spice_name $root_name]
}

# one finger per .ext line on the given gate, with both ends on the given
# nets: position, length, width, the first net's area and perimeter, the second's
proc fingers_on {gate_node first second} {
    global ext spice_name
    set fingers {}
    foreach line [regexp -all -inline -line {^device msubckt sg13_hv_nmos .*$} $ext] {
        if {![regexp {^device msubckt sg13_hv_nmos (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "([^"]+)" "([^"]+)" \S+ \S+ (.*)$} \
                $line -> x y l w bulk gate terminals]} {
            error "pa_core_flat.ext: unexpected MOS device line: $line"
        }
        if {[dict get $spice_name [canonical $gate]] ne $gate_node} continue
        set areas [dict create $first {0 0} $second {0 0}]
        set ok 1
        foreach {name length shape} [regexp -all -inline {"[^"]+"|\S+} $terminals] {
            set net [dict get $spice_name [canonical [string trim $name \"]]]
            if {![dict exists $areas $net]} { set ok 0; break }
            lassign [split $shape ,] area perimeter
            lassign [dict get $areas $net] sum_area sum_perimeter
            dict set areas $net [list [expr {$sum_area + $area}] [expr {$sum_perimeter + $perimeter}]]
        }
        if {!$ok} continue
        lappend fingers [list $x $y $l $w {*}[dict get $areas $first] {*}[dict get $areas $second]]
    }
    return $fingers
}

# Fingers of one instance are 0.83 um apart, instances at least 1.8 um. The
# groups, in order of position, become instances named prefix1, prefix2 and
# on, and Magic's merged line for them (either end may be its drain) gives
# way to them.
proc regroup {text what prefix drain gate source bulk w l ng count} {
    set scale 200.0
    set reach [expr {1.2 * $scale}]
    set groups {}
    foreach finger [lsort -real -index 0 [lsort -real -index 1 [fingers_on $gate $drain $source]]] {
        lassign $finger x y
        set placed 0
        for {set g 0} {$g < [llength $groups]} {incr g} {
            foreach other [lindex $groups $g] {
                if {abs($x - [lindex $other 0]) <= $reach && abs($y - [lindex $other 1]) <= $reach} {
                    lset groups $g [concat [lindex $groups $g] [list $finger]]
                    set placed 1
                    break
                }
            }
            if {$placed} break
        }
        if {!$placed} { lappend groups [list $finger] }
    }
    if {[llength $groups] != $count} {
        error "$what fingers fall into [llength $groups] groups, the schematic has $count instances"
    }
    set instance_lines {}
    set k 0
    foreach group [lsort -real -index {0 0} [lsort -real -index {0 1} $groups]] {
        if {[llength $group] != $ng} {
            error "a $what instance near [lrange [lindex $group 0] 0 1] has [llength $group] fingers, not $ng"
        }
        set sums {0 0 0 0 0}
        foreach finger $group {
            lassign $finger - - finger_l finger_w ad pd as ps
            if {abs($finger_l / $scale - $l) > 1e-6} { error "$what finger of l [expr {$finger_l / $scale}] um" }
            set sums [lmap sum $sums value [list $finger_w $ad $pd $as $ps] {expr {$sum + $value}}]
        }
        lassign $sums total_w ad pd as ps
        if {abs($total_w / $scale - $w) > 1e-6} { error "$what instance of w [expr {$total_w / $scale}] um, not $w" }
        set um2 [expr {1e-12 / ($scale * $scale)}]
        set um [expr {1e-6 / $scale}]
        lappend instance_lines [format "%s%d %s %s %s %s sg13_hv_nmos ad=%.4gp pd=%.4gu as=%.4gp ps=%.4gu w=%gu l=%gu ng=%d pre_layout=0" \
            $prefix [incr k] $drain $gate $source $bulk \
            [expr {$ad * $um2 * 1e12}] [expr {$pd * $um * 1e6}] [expr {$as * $um2 * 1e12}] [expr {$ps * $um * 1e6}] \
            $w $l $ng]
    }

    set merged_pattern "^X\\S+ (?:$drain $gate $source|$source $gate $drain) $bulk sg13_hv_nmos .* l=${l}u M=(\\d+) pre_layout=0\$"
    set lines {}
    set replaced 0
    foreach line [split $text \n] {
        if {[regexp $merged_pattern $line -> merged]} {
            if {$merged != $count * $ng} {
                error "Magic's merged $what has M=$merged, not [expr {$count * $ng}]: $line"
            }
            lappend lines {*}$instance_lines
            incr replaced
            continue
        }
        lappend lines $line
    }
    if {$replaced != 1} { error "found $replaced merged $what lines in Magic's netlist, not one" }
    puts "$what extracted as [expr {$count == 1 ? "one instance" : "$count instances"}] of $ng fingers"
    return [join $lines \n]
}

# switch: every instance alike
set schematic_switch {}
foreach line [split $schematic_text \n] {
    if {[regexp {^(X\S+)\s+D\s+G\s+VSS\s+VSS\s+sg13_hv_nmos\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)} $line -> name w l ng]} {
        lappend schematic_switch [list $name $w $l $ng]
    }
}
if {[llength $schematic_switch] == 0} { error "cells/pa_switch.sp: no switch instance found" }
lassign [lindex $schematic_switch 0] - switch_w switch_l switch_ng
foreach instance $schematic_switch {
    if {[lrange $instance 1 end] ne [list $switch_w $switch_l $switch_ng]} {
        error "cells/pa_switch.sp: switch instances differ in size: $instance"
    }
}
set text [regroup $text switch XSW [node D] [node G] [node VSS] [node VSS] \
    $switch_w $switch_l $switch_ng [llength $schematic_switch]]

# clamp: one instance, drain on G, gate on D, source on VB
if {![regexp -line {^XCLAMP\s+G\s+D\s+VB\s+VSS\s+sg13_hv_nmos\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)} $schematic_text -> clamp_w clamp_l clamp_ng]} {
    error "cells/pa_switch.sp: no clamp instance found"
}
set text [regroup $text clamp XCLAMP [node G] [node D] [node VB] [node VSS] \
    $clamp_w $clamp_l $clamp_ng 1]

# Boost copies' ground
# The extraction has no wire resistance, and in the wake window the nine
# boost copies return their current through the drawn TopMetal2 ground to
# XMAIN's reference, which lifts VB. Each copy's current leaves through its
# two lv NMOS on the boost ON net (tail and reference tail, 18 devices), so
# their VSS terminals move to a node of their own, tied to VSS by the drawn
# sum at the kit's maximum sheet and via resistance (doc/layout.md, section
# Bias ground and supply): 0.16 ohm at 27 C, 0.19 ohm at 85 C.
set boost_ground {0.16 3.5e-3}
set source_node [node VSS]
set on_count [dict create]
foreach line [split $text \n] {
    if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_nmos } $line -> d g s] && $source_node in [list $d $s]} {
        dict incr on_count $g
    }
}
set boost_on [dict keys [dict filter $on_count value 18]]
if {[llength $boost_on] != 1} { error "no single net drives 18 lv NMOS to VSS (the boost copies' ON): $on_count" }
set lines {}
set moved 0
foreach line [split $text \n] {
    if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+ sg13_lv_nmos .*)$} $line -> name d g s rest] && $g eq $boost_on} {
        if {$d eq $source_node} { set d vss_boost }
        if {$s eq $source_node} { set s vss_boost }
        set line "$name $d $g $s $rest"
        incr moved
    }
    if {[regexp {^\.ends} $line] && $moved > 0 && ![info exists boost_tied]} {
        lappend lines [format "RBOOSTGND vss_boost %s %g tc1=%g" $source_node {*}$boost_ground]
        set boost_tied 1
    }
    lappend lines $line
}
if {![info exists boost_tied]} { error "the boost copies' ground was not tied" }
set text [join $lines \n]
puts "boost copies' ground: $moved devices on vss_boost, [lindex $boost_ground 0] ohm to $source_node"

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
