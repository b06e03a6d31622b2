# pa_seq to sg13g2 cells, or with SEQ_NETLIST=routed the flow's routed pa_seq, as SPICE

set cell_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $cell_dir/spice/sg13g2_stdcell.spice
set routed_verilog build/seq_flow/results/ihp-sg13g2/pa_seq/base/6_final.v
set out_dir build/pa_seq

set source [expr {[info exists ::env(SEQ_NETLIST)] ? $::env(SEQ_NETLIST) : "mapped"}]
if {$source ni {mapped routed}} {
    error "SEQ_NETLIST must be mapped or routed, not '$source'"
}
set inputs [list $liberty $cell_spice [expr {$source eq "mapped" ? "rtl/pa_seq.sv" : $routed_verilog}]]
foreach path $inputs {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}
file mkdir $out_dir

# Cell stubs with the kit pin order
set stubs ""
set handle [open $cell_spice]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.+)$} $line -> name pins]} {
        set pins [join [regexp -all -inline {\S+} $pins] ", "]
        append stubs "module $name ($pins);\n  inout $pins;\nendmodule\n"
    }
}
close $handle
set stub_file $out_dir/kit_cells_$source.v
set handle [open $stub_file w]
puts -nonewline $handle $stubs
close $handle

if {$source eq "mapped"} {
    # Synthesis and mapping
    # The kit cells that the RTL places itself are read as black boxes first.
    yosys read_liberty -lib $liberty
    yosys read_verilog -sv rtl/pa_seq.sv
    yosys synth -top pa_seq -flatten
    yosys dfflibmap -liberty $liberty
    yosys abc -liberty $liberty
    yosys opt_clean -purge
    yosys rename -enumerate
    yosys select -assert-none {t:$*}
    yosys select -assert-min 1 {t:sg13g2_df*}
    yosys select -assert-count 1 {t:sg13g2_dl*}
    yosys select -assert-count 1 {pa_seq/allow_latch}
    yosys select -assert-count 1 {pa_seq/bias_gate}
    yosys write_verilog -noattr $out_dir/pa_seq.v
    yosys read_verilog -lib -overwrite $stub_file
    set spice_file $out_dir/pa_seq.spice
} else {
    # Routed netlist
    # The flow's final Verilog holds every cell that carries a signal: the
    # mapped logic, the buffers and clock tree that the flow added, ties and
    # antenna diodes. Fill cells have no devices.
    yosys read_verilog -lib $stub_file
    yosys read_verilog $routed_verilog
    yosys select -assert-count 1 {t:sg13g2_dl*}
    set spice_file $out_dir/pa_seq_routed.spice
}
file delete $stub_file
yosys hierarchy -check -top pa_seq

# Supply pins
yosys cd pa_seq
yosys add -input VDDD 1
yosys add -input VSS 1
set cell_list $out_dir/cells_$source.txt
yosys select -write $cell_list {t:sg13g2_*}
set handle [open $cell_list]
set cells [split [string trim [read $handle]] "\n"]
close $handle
file delete $cell_list
foreach cell $cells {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VDD VDDD
    yosys connect -port $cell VSS VSS
}
yosys cd ..

# SPICE netlist
yosys setattr -mod -unset top pa_seq
yosys write_spice -pos VDDD -neg VSS $spice_file

set handle [open $spice_file]
set text [read $handle]
close $handle
regsub -all -line {^\.SUBCKT} $text .subckt text
regsub -all -line {^\.ENDS} $text .ends text

# The flow lists the ports in its own order. SPICE binds a subcircuit's ports
# by position, so the header is put in the order of the top level's instance.
set ports {CLK EN RST_N BIAS_EN DRV_EN VDDD VSS}
set headers [regexp -all -inline -line {^\.subckt pa_seq .*$} $text]
if {[llength $headers] != 1} {
    error "$spice_file has [llength $headers] pa_seq subcircuit headers"
}
set found [lrange [regexp -all -inline {\S+} [lindex $headers 0]] 2 end]
if {[lsort $found] ne [lsort $ports]} {
    error "$spice_file: pa_seq has ports '$found', expected '$ports'"
}
regsub -line {^\.subckt pa_seq .*$} $text ".subckt pa_seq $ports" text

# Power-up state
# A flip-flop can power up either way, and from that freedom ngspice found no
# operating point of the whole PA at slow_cold. A nodeset starts its search
# with every flip-flop clear. It moves no device and no later time point.
set nodes {}
foreach {line output} [regexp -all -inline -line {^X\S+\s+(\S+)\s.*\ssg13g2_dfrbpq?_\d+$} $text] {
    lappend nodes "v($output)=0"
}
if {[llength $nodes] == 0} {
    error "$spice_file has no flip-flop"
}
regsub -line {^\.ends pa_seq$} $text ".nodeset [join $nodes]\n.ends pa_seq" text

set handle [open $spice_file w]
puts -nonewline $handle $text
close $handle

if {[regexp -line {^[^X*.\s]} $text]} {
    error "$spice_file contains lines other than cell instances"
}
