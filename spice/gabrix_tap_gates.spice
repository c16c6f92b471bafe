* ---------------------------------------------------------------------------
* gabrix_tap_gates.spice : phase input gates of one test tap latch
* ---------------------------------------------------------------------------
* Every phase reaches its tap latch through the same nor gate, so every
* phase carries the same load. The second input of the reset nor is hold:
* vss on I, pd on Q, because in power-down Q and QB are both low and the Q
* latch would otherwise rest at its metastable point and draw current.
* The set path carries two more inverters than the reset path. A set input
* moves the latch output through one nor and a reset input through two, and
* without the extra delay tap_i ran at 57% duty.
.subckt gabrix_tap_gates set_phase reset_phase hold set reset vdd vss

* set path, nor then three inverters
XMNS1 set_b    set_phase vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; nor input, light phase load
XMNS2 set_b    vss       vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; unused nor input
XMPS1 ps1      vss       vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ; unused nor input
XMPS2 set_b    set_phase ps1  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ; stacked pull-up, 2x n
XMNS3 delay1   set_b     vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; set delay, same as the reset inverter
XMPS3 delay1   set_b     vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x n
XMNS4 delay2   delay1    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; set delay
XMPS4 delay2   delay1    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ; set delay, 2x n
XMNS5 set      delay2    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; drives one latch input
XMPS5 set      delay2    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ; 2x n

* reset path, nor then one inverter
XMNR1 reset_b  reset_phase vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; nor input, light phase load
XMNR2 reset_b  hold        vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; hold input, vss or pd
XMPR1 pr1      hold        vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ; hold opens the pull-up
XMPR2 reset_b  reset_phase pr1 vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ; stacked pull-up, 2x n
XMNR3 reset    reset_b     vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; drives one latch input
XMPR3 reset    reset_b     vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; 1.5x n

.ends gabrix_tap_gates
