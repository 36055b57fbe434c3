# ---------------------------------------------------------------------------
# opastim_seq.sdc                constraints of the phase sequencer
# ---------------------------------------------------------------------------

set period 3200.0

# Clock
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Ports
# The controller launches start, amplitude and duration on the same edge
# and the stage's level shifters and driver take the outputs; each side
# is given a fifth of the period, far more than its wiring needs. The
# controller releases rst_n on the clock too, so the release is timed by
# recovery and removal checks.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
