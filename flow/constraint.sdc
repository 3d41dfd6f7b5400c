# ---------------------------------------------------------------------------
# constraint.sdc    timing of kitrac_cal at 40 MHz
# ---------------------------------------------------------------------------
current_design kitrac_cal

set clk_period 25.0
set io_delay   5.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set inputs  [get_ports {bw[*] cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk $outputs

# en clears the synchroniser at any time, with or without a clock, so its
# release is bounded rather than timed against clk.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay $io_delay -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
