* ---------------------------------------------------------------------------
* gabrix_shift_register.spice : one-hot four-flop ring, reset to 1000
* ---------------------------------------------------------------------------
.subckt gabrix_shift_register clk_reg clkb_reg pd q_i q_q q_ib q_qb vdd vss

* ---------------------------------------------------------------------------
* Ring of four flops
* ---------------------------------------------------------------------------
* Every flop is the same cell with the unused control tied low, so the four
* paths load the clocks and each other alike.
Xflop_i  q_qb clk_reg clkb_reg pd  vss q_i  vdd vss gabrix_flop
Xflop_q  q_i  clk_reg clkb_reg vss pd  q_q  vdd vss gabrix_flop
Xflop_ib q_q  clk_reg clkb_reg vss pd  q_ib vdd vss gabrix_flop
Xflop_qb q_ib clk_reg clkb_reg vss pd  q_qb vdd vss gabrix_flop

.ends gabrix_shift_register
