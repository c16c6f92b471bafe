* ---------------------------------------------------------------------------
* gabrix_clock_buffer.spice : balanced complementary register clock buffer
* ---------------------------------------------------------------------------
.subckt gabrix_clock_buffer clk_gated clk_reg clkb_reg vdd vss

* ---------------------------------------------------------------------------
* Split stage
* ---------------------------------------------------------------------------
* The true branch starts with an always-on pass gate in place of the
* inverter of the other branch, so both see three stages. The split
* inverter must keep pace with the pass gate. At 1 um it left clkb_reg
* 28 ps behind clk_reg at ss_hot.
XMNA  inverted  clk_gated vss    vss sg13_lv_nmos w=2.0u  l=0.13u ng=1 ; inverting split, as fast as the 2 um pass gate
XMPA  inverted  clk_gated vdd    vdd sg13_lv_pmos w=4.0u  l=0.13u ng=1 ; 2x n, matches the pass gate edges
XMNB  clk_gated vdd       passed vss sg13_lv_nmos w=2.0u  l=0.13u ng=2 ; always-on pass gate, drives the 6 um branch inverter
XMPB  clk_gated vss       passed vdd sg13_lv_pmos w=3.0u  l=0.13u ng=2 ; always-on pass gate, 1.5x n

* ---------------------------------------------------------------------------
* Tapered branches
* ---------------------------------------------------------------------------
XMNC  middle_b  inverted  vss    vss sg13_lv_nmos w=2.5u  l=0.13u ng=2 ; fanout three
XMPC  middle_b  inverted  vdd    vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 ; 1.5x n
XMND  middle_t  passed    vss    vss sg13_lv_nmos w=2.5u  l=0.13u ng=2 ; fanout three
XMPD  middle_t  passed    vdd    vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 ; 1.5x n
XMNE  clkb_reg  middle_b  vss    vss sg13_lv_nmos w=8.0u  l=0.13u ng=4 ; four flops and branch wires, about 50 fF
XMPE  clkb_reg  middle_b  vdd    vdd sg13_lv_pmos w=12u   l=0.13u ng=4 ; 1.5x n
XMNF  clk_reg   middle_t  vss    vss sg13_lv_nmos w=8.0u  l=0.13u ng=4 ; four flops and branch wires, about 50 fF
XMPF  clk_reg   middle_t  vdd    vdd sg13_lv_pmos w=12u   l=0.13u ng=4 ; 1.5x n

* ---------------------------------------------------------------------------
* Crossing alignment
* ---------------------------------------------------------------------------
* Weak cross-coupled pairs pull the two branches to cross together.
XMNG  middle_t  middle_b  vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; a fifth of the branch inverter
XMPG  middle_t  middle_b  vdd    vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; a fifth of the branch inverter
XMNH  middle_b  middle_t  vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; a fifth of the branch inverter
XMPH  middle_b  middle_t  vdd    vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; a fifth of the branch inverter
XMNI  clkb_reg  clk_reg   vss    vss sg13_lv_nmos w=1.0u  l=0.13u ng=1 ; an eighth of the output inverter
XMPI  clkb_reg  clk_reg   vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; an eighth of the output inverter
XMNJ  clk_reg   clkb_reg  vss    vss sg13_lv_nmos w=1.0u  l=0.13u ng=1 ; an eighth of the output inverter
XMPJ  clk_reg   clkb_reg  vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 ; an eighth of the output inverter

.ends gabrix_clock_buffer
