* ---------------------------------------------------------------------------
* gabrix_core.spice : gated register clock, one-hot register, drivers, taps
* ---------------------------------------------------------------------------
.subckt gabrix_core clk clkb pd lo_i lo_q lo_ib lo_qb tap_i tap_q vdd vss

* ---------------------------------------------------------------------------
* Release counter and enable latch
* ---------------------------------------------------------------------------
Xrelease clk clkb pd enable vdd vss gabrix_release

* ---------------------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------------------
* enable only changes while clk is low, so the and gate passes whole pulses.
* Wide devices keep the clk_gated edges near 40 ps at ss_hot. The first
* sizes gave 80 ps edges, and the clock buffer then left clk_reg near mid-rail.
XMNG1 gate_bar  clk      ng1 vss sg13_lv_nmos w=3.0u l=0.13u ng=2 ; nand stack, 2x for series pair
XMNG2 ng1       enable   vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 ; nand stack
XMPG1 gate_bar  clk      vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2 ; nand pull-up, sharp edges at ss_hot
XMPG2 gate_bar  enable   vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2 ; nand pull-up
XMNG3 clk_gated gate_bar vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 ; clock buffer split and pass gate, about 12 fF
XMPG3 clk_gated gate_bar vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; 1.5x n

* ---------------------------------------------------------------------------
* Register clock
* ---------------------------------------------------------------------------
Xclock clk_gated clk_reg clkb_reg vdd vss gabrix_clock_buffer
Cclk   clk_reg  vss 8f   ; estimated wire load
Cclkb  clkb_reg vss 8f   ; estimated wire load

* ---------------------------------------------------------------------------
* Shift register
* ---------------------------------------------------------------------------
Xregister clk_reg clkb_reg pd q_i q_q q_ib q_qb vdd vss gabrix_shift_register
Cq_i   q_i  vss 4f   ; estimated wire load
Cq_q   q_q  vss 4f   ; estimated wire load
Cq_ib  q_ib vss 4f   ; estimated wire load
Cq_qb  q_qb vss 4f   ; estimated wire load

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
Xdriver_i  q_i  lo_i  vdd vss gabrix_driver
Xdriver_q  q_q  lo_q  vdd vss gabrix_driver
Xdriver_ib q_ib lo_ib vdd vss gabrix_driver
Xdriver_qb q_qb lo_qb vdd vss gabrix_driver
Clo_i  lo_i  vss 5f   ; estimated wire load
Clo_q  lo_q  vss 5f   ; estimated wire load
Clo_ib lo_ib vss 5f   ; estimated wire load
Clo_qb lo_qb vss 5f   ; estimated wire load

* ---------------------------------------------------------------------------
* Test taps
* ---------------------------------------------------------------------------
* Every phase reaches its latch through the same or gate. The one on QB also
* takes pd, because in power-down Q and QB are both low and the Q latch
* would otherwise rest at its metastable point and draw current.
* The set path carries two more inverters than the reset path. A set input
* moves the latch output through one nor and a reset input through two, and
* without the extra delay tap_i ran at 57% duty.
XMNO1 tap_set_ib   lo_i  vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nor input, light phase load
XMNO2 tap_set_ib   vss   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unused nor input
XMPO1 po1          vss   vdd      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; unused nor input
XMPO2 tap_set_ib   lo_i  po1      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; stacked pull-up, 2x n
XMNO3 tap_delay_i1 tap_set_ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set delay, same as the reset inverter
XMPO3 tap_delay_i1 tap_set_ib vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x n
XMND1 tap_delay_i2 tap_delay_i1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set delay
XMPD1 tap_delay_i2 tap_delay_i1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; set delay, 2x n
XMND2 tap_set_i    tap_delay_i2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one latch input
XMPD2 tap_set_i    tap_delay_i2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; 2x n

XMNO4 tap_reset_ib lo_ib vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nor input, light phase load
XMNO5 tap_reset_ib vss   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unused nor input
XMPO4 po4          vss   vdd      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; unused nor input
XMPO5 tap_reset_ib lo_ib po4      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; stacked pull-up, 2x n
XMNO6 tap_reset_i  tap_reset_ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one latch input
XMPO6 tap_reset_i  tap_reset_ib vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x n

XMNO7 tap_set_qb   lo_q  vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nor input, light phase load
XMNO8 tap_set_qb   vss   vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unused nor input
XMPO7 po7          vss   vdd      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; unused nor input
XMPO8 tap_set_qb   lo_q  po7      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; stacked pull-up, 2x n
XMNO9 tap_delay_q1 tap_set_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set delay, same as the reset inverter
XMPO9 tap_delay_q1 tap_set_qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x n
XMND3 tap_delay_q2 tap_delay_q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set delay
XMPD3 tap_delay_q2 tap_delay_q1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; set delay, 2x n
XMND4 tap_set_q    tap_delay_q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one latch input
XMPD4 tap_set_q    tap_delay_q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; 2x n

XMNOA tap_reset_qb lo_qb vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nor input, light phase load
XMNOB tap_reset_qb pd    vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd resets the Q latch
XMPOA poa          pd    vdd      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; pd opens the pull-up
XMPOB tap_reset_qb lo_qb poa      vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; stacked pull-up, 2x n
XMNOC tap_reset_q  tap_reset_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one latch input
XMPOC tap_reset_q  tap_reset_qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x n

Xtap_i tap_set_i tap_reset_i tap_i vdd vss gabrix_tap
Xtap_q tap_set_q tap_reset_q tap_q vdd vss gabrix_tap

.ends gabrix_core
