# pa_seq to sg13g2 cells

set cell_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $cell_dir/spice/sg13g2_stdcell.spice
set out_dir build/pa_seq

foreach path [list rtl/pa_seq.sv $liberty $cell_spice] {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}
file mkdir $out_dir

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
yosys select -assert-count 1 {pa_seq/bias_latch}
yosys write_verilog -noattr $out_dir/pa_seq.v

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
set stub_file $out_dir/kit_cells.v
set handle [open $stub_file w]
puts -nonewline $handle $stubs
close $handle
yosys read_verilog -lib -overwrite $stub_file
file delete $stub_file
yosys hierarchy -check -top pa_seq

# Supply pins
yosys cd pa_seq
yosys add -input VDDD 1
yosys add -input VSS 1
set cell_list $out_dir/cells.txt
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
set spice_file $out_dir/pa_seq.spice
yosys setattr -mod -unset top pa_seq
yosys write_spice -pos VDDD -neg VSS $spice_file

set handle [open $spice_file]
set text [read $handle]
close $handle
regsub -all -line {^\.SUBCKT} $text .subckt text
regsub -all -line {^\.ENDS} $text .ends text
set handle [open $spice_file w]
puts -nonewline $handle $text
close $handle

if {[llength [regexp -all -inline -line {^\.subckt pa_seq CLK EN RST_N BIAS_EN DRV_EN VDDD VSS$} $text]] != 1} {
    error "$spice_file lacks the pa_seq subcircuit header"
}
if {[regexp -line {^[^X*.\s]} $text]} {
    error "$spice_file contains lines other than cell instances"
}
