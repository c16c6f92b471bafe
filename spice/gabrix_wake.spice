* ---------------------------------------------------------------------------
* gabrix_wake.spice : release counter and register clock gate
* ---------------------------------------------------------------------------
* The release counter counts 64 clk edges after pd falls, longer than the
* restorer and its duty loop take to settle (11 ns at 5.8 GHz, the fastest
* bench clock), and its enable changes one latch delay after clk falls, so
* the gate passes whole pulses from the first one on.
.subckt gabrix_wake clk clkb pd clk_gated vdd vss

* ---------------------------------------------------------------------------
* Release counter and enable
* ---------------------------------------------------------------------------
Xrelease clk clkb pd enable vdd vss gabrix_release

* ---------------------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------------------
Xgate    clk enable clk_gated vdd vss gabrix_clock_gate

.ends gabrix_wake
