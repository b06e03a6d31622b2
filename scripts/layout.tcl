# make layout: pa_core in Magic from the kit's device generators, with its LEF
# abstract, then the rppd EXTBlock layer in KLayout
set root [file normalize [file join [file dirname [info script]] ..]]
set top [expr {[llength $argv] ? [lindex $argv 0] : "pa_core"}]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech
set folder [file join $root build gds]
file mkdir $folder
set magic_gds [file join $folder $top.magic.gds]
set gds [file join $folder $top.gds]

# Magic, in its own folder so that its .ext and .mag leftovers stay there
set work [file join $root build magic $top]
file delete -force $work
file mkdir $work
set lef [file join $root build lef $top.lef]
file mkdir [file dirname $lef]
file delete -force $lef
set ::env(LAYOUT_CELL) $top
set ::env(LAYOUT_GDS) $magic_gds
set ::env(LAYOUT_LEF) [file rootname $lef]
cd $work
if {[catch {exec magic -dnull -noconsole -rcfile $kit/magic/ihp-sg13g2.magicrc \
        [file join $root layout draw.tcl] < /dev/null >& magic.log} message]} {
    puts stderr "magic failed: $message (see $work/magic.log)"
    exit 1
}
cd $root
if {![file exists $magic_gds]} {
    puts stderr "magic wrote no $magic_gds (see $work/magic.log)"
    exit 1
}

if {![file exists $lef]} {
    puts stderr "magic wrote no $lef (see $work/magic.log)"
    exit 1
}

# Magic's IHP output lacks the EXTBlock layer over rppd; KLayout adds it
exec klayout -zz -r [file join $root scripts extblock.py] \
    -rd input=$magic_gds -rd output=$gds >@ stdout 2>@ stderr
puts "wrote $gds and $lef"
