# Every vector that a bench's measures read is saved
foreach deck [lsort [glob -directory [file join $here .. benches] *.sp]] {
    test saves-[file rootname [file tail $deck]] "[file tail $deck] saves what its measures read" {
        spice::unsaved $deck
    } {}
}
test saves-missing {an unsaved ground node is named} {
    spice::unsaved [file join $here cases saves_missing.sp]
} {v(xpa.vssc)}
test saves-none {a deck with no save line is refused} {
    list [catch {spice::unsaved [file join $here cases saves_none.sp]} message] [string match "*no save line*" $message]
} {1 1}
test saves-no-include {a measure include that does not exist is refused} {
    list [catch {spice::unsaved [file join $here cases saves_no_include.sp]} message] [string match "*does not exist*" $message]
} {1 1}
