# ==============================================================================
# nailna_seq.sdc  sequencer constraints, 32 MHz clock
# ==============================================================================

set clk_period 31.25
set io_max     6.25
set io_min     0.0
set load_pf    0.01

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# The flops are clocked through the gate on the clear (gclk = clk | ~clear_n,
# clear_n = en & rst_n, one cell). A combinational generated clock on its
# output carries clk through the gate, so the tree is built below it and the
# gate's delay counts.
set gate_output [get_pins -of_objects [get_nets gclk] -filter "direction == output"]
if {[llength $gate_output] != 1} {
  error "nailna_seq.sdc: gclk has [llength $gate_output] drivers, expected the clock gate alone"
}
create_generated_clock -name gclk -source [get_ports clk] -combinational $gate_output

set_clock_uncertainty 0.1 [all_clocks]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [get_ports {en rst_n}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load $load_pf [all_outputs]

set_input_delay  -max $io_max -clock clk $data_inputs
set_input_delay  -min $io_min -clock clk $data_inputs
set_output_delay -max $io_max -clock clk [all_outputs]
set_output_delay -min $io_min -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous enable and reset
# ------------------------------------------------------------------------------

# en and rst_n are asynchronous to clk and the reset synchroniser takes in
# their release, so their paths into the clears keep a one-period bound but no
# hold check, and the clear's path into the gate, which idles high while the
# clear is low, has no gating check.
set clears [all_registers -async_pins]
set_max_delay $clk_period -ignore_clock_latency -from $data_inputs -to $clears
set_false_path -hold -from $data_inputs -to $clears

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
