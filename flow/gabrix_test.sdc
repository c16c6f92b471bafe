# ---------------------------------------------------------------------------
# gabrix_test.sdc : test logic clocks, ports and derates
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name tap_i   -period 0.8   -waveform {0.0 0.4} [get_ports tap_i]
create_clock -name tap_q   -period 0.8   -waveform {0.2 0.6} [get_ports tap_q]
create_clock -name clk_ref -period 31.25                     [get_ports clk_ref]

# Ripple prescaler stages. A -source on a stage's own clock pin hangs the
# timer, so each stage counts from the output of the one before.
create_generated_clock -name prescaler_2 -divide_by 2 \
    -source [get_ports tap_i] \
    [get_pins {prescaler_2$_DFF_PN0_/Q}]
create_generated_clock -name prescaler_4 -divide_by 2 \
    -source [get_pins {prescaler_2$_DFF_PN0_/Q}] -master_clock prescaler_2 \
    [get_pins {prescaler_4$_DFF_PN0_/Q}]

# The LO and the tester reference are unrelated. Gate, echo and count cross
# through two-flop synchronisers, the count is read once it has stopped, and
# rst_n is released asynchronously to the LO.
set_clock_groups -asynchronous \
    -group {tap_i tap_q prescaler_2 prescaler_4} \
    -group {clk_ref}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set tester_inputs  [get_ports {rst_n test_en tp_shift tp_din}]
set tester_outputs [get_ports {tp_dout done pass}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk_ref -max 8.0 $tester_inputs
set_input_delay  -clock clk_ref -min 1.0 $tester_inputs
set_output_delay -clock clk_ref -max 8.0 $tester_outputs
set_output_delay -clock clk_ref -min 0.0 $tester_outputs

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
