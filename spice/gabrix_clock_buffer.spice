* ---------------------------------------------------------------------------
* gabrix_clock_buffer.spice : balanced complementary register clock buffer
* ---------------------------------------------------------------------------
.subckt gabrix_clock_buffer clk_gated clk_reg clkb_reg vdd vss

* ---------------------------------------------------------------------------
* Split stage
* ---------------------------------------------------------------------------
* The true branch starts with an always-on pass gate in place of the
* inverter of the other branch, so both see three stages. Every stage
* drives about twice its own gate and has two fingers: at ss_hot the
* register needs clock edges near 60 ps, and cross-coupled pairs between
* the branches latched up there at 3.4 GHz, so there are none. The pass
* gate's rise and fall must be equally strong, because the stages after it
* widen any duty error: with a pmos of 1.5 times the nmos, a 42% clock
* left clk_reg high for only 30% of the period at ss_cold.
XMNA  inverted  clk_gated vss    vss sg13_lv_nmos w=1.8u  l=0.13u ng=2 ; inverting split, clkb_reg falls as clk_reg rises
XMPA  inverted  clk_gated vdd    vdd sg13_lv_pmos w=2.8u  l=0.13u ng=2 ; clkb_reg rises as clk_reg falls
XMNB  clk_gated vdd       passed vss sg13_lv_nmos w=0.9u  l=0.13u ng=2 ; always-on pass gate, as fast as the split inverter
XMPB  clk_gated vss       passed vdd sg13_lv_pmos w=2.7u  l=0.13u ng=2 ; 3x n, the pmos passes the rising edge

* ---------------------------------------------------------------------------
* Tapered branches
* ---------------------------------------------------------------------------
XMNC  middle_b  inverted  vss    vss sg13_lv_nmos w=2.0u  l=0.13u ng=2 ; fanout two
XMPC  middle_b  inverted  vdd    vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2 ; 2x n
XMND  middle_t  passed    vss    vss sg13_lv_nmos w=2.0u  l=0.13u ng=2 ; fanout two
XMPD  middle_t  passed    vdd    vdd sg13_lv_pmos w=4.0u  l=0.13u ng=2 ; 2x n
XMNE  clkb_reg  middle_b  vss    vss sg13_lv_nmos w=4.0u  l=0.13u ng=2 ; four flops and branch wires, about 35 fF
XMPE  clkb_reg  middle_b  vdd    vdd sg13_lv_pmos w=8.0u  l=0.13u ng=2 ; 2x n
XMNF  clk_reg   middle_t  vss    vss sg13_lv_nmos w=4.0u  l=0.13u ng=2 ; four flops and branch wires, about 35 fF
XMPF  clk_reg   middle_t  vdd    vdd sg13_lv_pmos w=8.0u  l=0.13u ng=2 ; 2x n

.ends gabrix_clock_buffer
