* ---------------------------------------------------------------------------
* gabrix_clock_gate.spice : register clock gate of the wake block
* ---------------------------------------------------------------------------

* clk is at the output end of the nand stack. Every stage drives about
* twice its own gate: slower edges here distorted the duty at ss_hot and
* the register clocks then missed their low halves.
.subckt gabrix_clock_gate clk enable clk_gated vdd vss
XMNG1 gate_bar  clk      ng1 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; nand stack, clk at the output end
XMNG2 ng1       enable   vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; nand stack
XMPG1 gate_bar  clk      vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ; nand pull-up
XMPG2 gate_bar  enable   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the gate closed, enable is static
XMNG3 clk_gated gate_bar vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; drives the core clock buffer input
XMPG3 clk_gated gate_bar vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=2 ; 2x n
Cclk_gated clk_gated vss 6f   ; estimated wire load, gate to core
.ends gabrix_clock_gate
