# make layout: pa_core in Magic from the kit's device generators, then the
# rppd EXTBlock layer and the layout picture in KLayout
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
set ::env(LAYOUT_CELL) $top
set ::env(LAYOUT_GDS) $magic_gds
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

# Magic's IHP output lacks the EXTBlock layer over rppd; KLayout adds it
exec klayout -zz -r [file join $root scripts extblock.py] \
    -rd input=$magic_gds -rd output=$gds >@ stdout 2>@ stderr
puts "wrote $gds"

# picture of the core for the docs, only from make layout of pa_core
if {$top eq "pa_core"} {
    set picture [file join $root doc figures pa_core_layout.png]
    file mkdir [file dirname $picture]
    exec klayout -zz -r [file join $root scripts layout_png.py] -rd input=$gds -rd output=$picture \
        -rd layers=$kit/klayout/tech/sg13g2.lyp >@ stdout 2>@ stderr
}
