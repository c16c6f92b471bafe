* ---------------------------------------------------------------------------
* gabrix_core.spice : register clock buffer, one-hot register, drivers, taps
* ---------------------------------------------------------------------------
* The drawn block. The four flops sit in a 2 x 2 ring around the central
* clock buffer and the drivers on the outer edges, mirrored, so the four
* paths are identical.
.subckt gabrix_core clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss

* ---------------------------------------------------------------------------
* Register clock
* ---------------------------------------------------------------------------
Xclock clk_gated clk_reg clkb_reg vdd vss gabrix_clock_buffer

* ---------------------------------------------------------------------------
* Shift register
* ---------------------------------------------------------------------------
Xregister clk_reg clkb_reg pd q_i q_q q_ib q_qb vdd vss gabrix_shift_register

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
Xdriver_i  q_i  lo_i  vdd vss gabrix_driver
Xdriver_q  q_q  lo_q  vdd vss gabrix_driver
Xdriver_ib q_ib lo_ib vdd vss gabrix_driver
Xdriver_qb q_qb lo_qb vdd vss gabrix_driver

* ---------------------------------------------------------------------------
* Test taps
* ---------------------------------------------------------------------------
* The latch on I is set by I and reset by IB, the one on Q by Q and QB, so
* every phase drives exactly one latch input. pd holds the Q latch reset.
Xgates_i lo_i lo_ib vss tap_set_i tap_reset_i vdd vss gabrix_tap_gates
Xgates_q lo_q lo_qb pd  tap_set_q tap_reset_q vdd vss gabrix_tap_gates
Xtap_i tap_set_i tap_reset_i tap_i vdd vss gabrix_tap
Xtap_q tap_set_q tap_reset_q tap_q vdd vss gabrix_tap

.ends gabrix_core
