# pa_seq at 48 MHz, slow and fast corners
current_design pa_seq

set clk_period 20.833

# EN and RST_N also reach BIAS_EN through the reset of the allow latch, a
# clear arc that OpenSTA leaves untimed unless asked.
set ::sta_preset_clear_arcs_enabled 1

# Clocks
create_clock -name CLK -period $clk_period [get_ports CLK]

# The flip-flops run from gclk = CLK | idle, the kit's OR2 that the RTL
# places as clock_gate. We take the gate from the gclk net, so that a resized
# cell still finds it, and make its output a combinational generated clock so
# that the registers and the tree behind it are timed from CLK.
set gate_output [get_pins -of_objects [get_nets gclk] -filter "direction == output"]
if {[llength $gate_output] != 1} {
    error "net gclk has no single driver"
}
create_generated_clock -name gclk -source [get_ports CLK] -combinational $gate_output

# The generated clock keeps OpenSTA from inferring the OR2's own gating
# check, so we bound its idle input instead. idle must settle while CLK is
# still high, within half a period of the rising edge. It falls early only
# when BIAS_EN rises, which can only pull gclk low, so the other side of the
# window needs no check.
set gate_cell [get_full_name [get_cells -of_objects $gate_output]]
set gate_enable {}
foreach pin [get_pins -of_objects [get_nets idle] -filter "direction == input"] {
    if {[get_full_name [get_cells -of_objects $pin]] eq $gate_cell} { lappend gate_enable $pin }
}
if {[llength $gate_enable] != 1} {
    error "net idle does not reach the clock gate once"
}
set_max_delay [expr {$clk_period / 2}] -to $gate_enable

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# EN's 1 to 5 ns count from the CLK edge at this block's port, as the MCU
# launches it, so the tree's latency is charged to the hold check.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock CLK -min 1.0 [get_ports EN]
set_input_delay -clock CLK -max 5.0 [get_ports EN]

# Reset
# RST_N is asynchronous, so it gets no input delay and no hold check. Through
# BIAS_EN it reaches the flip-flops as data and as their reset, and a bound of
# one period makes sure that the first or second edge after a reset sees it.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Outputs
# BIAS_EN drives about 0.77 pF of gates in the driver rail header and the bias
# enable, DRV_EN 57 fF in the predriver's NAND2 (charge of a 1.2 V step at tt).
set_load 0.8 [get_ports BIAS_EN]
set_load 0.07 [get_ports DRV_EN]

# Nothing outside samples BIAS_EN or DRV_EN on CLK, so each must only settle
# within 7 ns of the rising edge, which leaves BIAS_EN 2 ns after EN's latest
# launch. DRV_EN's transition is held under half a 900 MHz carrier period, so
# that the NAND2 sees it within one carrier half-cycle.
set_output_delay -clock CLK -max [expr {$clk_period - 7.0}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_max_transition 0.5 [get_ports DRV_EN]
