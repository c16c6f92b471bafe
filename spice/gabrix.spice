* ---------------------------------------------------------------------------
* gabrix.spice : Gabrix quadrature LO generator, top level
* ---------------------------------------------------------------------------

.subckt gabrix iref pd trim0 trim1 trim2 trim3 trim4
+ lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss

Xbias     iref pd trim0 trim1 trim2 trim3 trim4 bias_p bias_n vdd vss  gabrix_bias
Xring     bias_p bias_n pd ring_tap vdd vss                           gabrix_ring
Xrestorer ring_tap pd clk clkb vdd vss                                gabrix_restorer
Xwake     clk clkb pd clk_gated vdd vss                               gabrix_wake
Xcore     clk_gated pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss      gabrix_core

.ends gabrix
