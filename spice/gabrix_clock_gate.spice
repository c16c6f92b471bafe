* ---------------------------------------------------------------------------
* gabrix_clock_gate.spice : register clock gate of the wake block
* ---------------------------------------------------------------------------

* clk is at the output end of the nand stack. The nand pull-up and the
* output pair are sized so that clk_reg follows clk within half a point of
* duty at every corner. The earlier sizes stretched the high half by 3 to 5
* points at the slow corners and cut short low halves further, so a clk of
* 52 to 55% at ss_cold left the register too little low time.
.subckt gabrix_clock_gate clk enable clk_gated vdd vss
XMNG1 gate_bar  clk      ng1 vss sg13_lv_nmos w=4u   l=0.13u ng=2 ; nand stack, clk at the output end
XMNG2 ng1       enable   vss vss sg13_lv_nmos w=4u   l=0.13u ng=2 ; nand stack
XMPG1 gate_bar  clk      vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=4 ; nand pull-up
XMPG2 gate_bar  enable   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the gate closed, enable is static
XMNG3 clk_gated gate_bar vss vss sg13_lv_nmos w=4u   l=0.13u ng=2 ; drives the core clock buffer input
XMPG3 clk_gated gate_bar vdd vdd sg13_lv_pmos w=9u   l=0.13u ng=4 ; rise matched to the fall into the core
Cclk_gated clk_gated vss 6f   ; estimated wire load, gate to core
.ends gabrix_clock_gate
