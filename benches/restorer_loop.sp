Gabrix restorer self-bias loop gain
* ---------------------------------------------------------------------------
* restorer_loop.sp : restorer self-bias loop gain
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------

Vdd    vdd      0   {vdd}
Vss    vss      0   0
Vlow   low_src  0   0
Xpd    pd       low_src vdd vss sg13g2_buf_1
Xpdb   pd_bar   pd      vdd vss sg13g2_inv_1

* The tap inverter output is a low-impedance node, so a held kit inverter
* stands in for it at small signal.
Xtap   tap      low_src vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Restorer parts with the loop opened at the stage output
* ---------------------------------------------------------------------------

* The stage output drives the pass gate and driver inputs (a few kilohms)
* while the feedback resistor looks like 50k, so a series voltage source
* there gives the loop gain directly (Middlebrook voltage injection).
XCC    tap      gate    cap_cmim w=5u l=5u
XRF    x_fb     gate    vss rhigh w=0.5u l=20u
XAMP   gate     x       pd pd_bar vdd vss gabrix_restorer_amp
XOUT   x        clk     clkb vdd vss gabrix_restorer_out
Vinj   x_fb     x       DC 0 AC 1
* A powered-down whole restorer is instantiated because signoff includes
* the cell file, and with it the stage subcircuits, only for a listed cell.
Vhigh  high_src 0       {vdd}
Xkeep  low_src  high_src keep_clk keep_clkb vdd vss gabrix_restorer

Cclk   clk      0       10f    ; estimated wire load, release counter and clock gate
Cclkb  clkb     0       10f    ; estimated wire load, release counter and clock gate

.control
save v(x) v(x_fb)
ac dec 40 1meg 100g
let loop_gain = -v(x)/v(x_fb)
let gain_db   = db(loop_gain)
let phase_deg = 180*ph(loop_gain)/pi
meas ac dc_gain_db find gain_db at=1meg
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
