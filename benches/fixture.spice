* ---------------------------------------------------------------------------
* fixture.spice : reference, control and load fixtures for benches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Reference, 10 uA through 10 Meg and 1 pF
* ---------------------------------------------------------------------------
.subckt gabrix_reference iref vss
Iref   vss  iref  dc 10u
Rsrc   iref vss   10Meg
Csrc   iref vss   1p
.ends gabrix_reference

* ---------------------------------------------------------------------------
* Reference pin capacitance, joined once the pin has settled
* ---------------------------------------------------------------------------
* Through the iref diode the 1 pF settles with a time constant of about
* 32 ns, so a bench that ramps its supplies would hold pd for 100 ns. Until
* join_ns the capacitor follows a copy of the pin instead, and the bare pin
* comes within 1 mV in 25 ns. It then joins the pin at the pin's level.
.subckt gabrix_pin_capacitance iref vss join_ns=20
Csrc   pin_cap  vss      1p
Ecopy  pin_copy vss      iref vss  1
Vcopy  copy_on  vss      pwl(0 1 {join_ns*1n} 1 {join_ns*1n+10p} 0)
Vjoin  join_on  vss      pwl(0 0 {join_ns*1n} 0 {join_ns*1n+10p} 1)
Scopy  pin_copy pin_cap  copy_on vss  pin_switch
Sjoin  iref     pin_cap  join_on vss  pin_switch
.model pin_switch sw vt=0.5 ron=1 roff=1e12
.ends gabrix_pin_capacitance

* ---------------------------------------------------------------------------
* Reference for a supply-ramp start, 10 uA through 10 Meg and 1 pF
* ---------------------------------------------------------------------------
.subckt gabrix_reference_joined iref vss join_ns=20
Iref   vss  iref  dc 10u
Rsrc   iref vss   10Meg
Xcap   iref vss   gabrix_pin_capacitance join_ns={join_ns}
.ends gabrix_reference_joined

* ---------------------------------------------------------------------------
* Trim word through kit buffers
* ---------------------------------------------------------------------------
.subckt gabrix_trim_word trim0 trim1 trim2 trim3 trim4 vdd vss
+ bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
Vbit0  word0 vss  dc {bit0*vdd}
Vbit1  word1 vss  dc {bit1*vdd}
Vbit2  word2 vss  dc {bit2*vdd}
Vbit3  word3 vss  dc {bit3*vdd}
Vbit4  word4 vss  dc {bit4*vdd}
Xbuf0  trim0 word0 vdd vss  sg13g2_buf_1
Xbuf1  trim1 word1 vdd vss  sg13g2_buf_1
Xbuf2  trim2 word2 vdd vss  sg13g2_buf_1
Xbuf3  trim3 word3 vdd vss  sg13g2_buf_1
Xbuf4  trim4 word4 vdd vss  sg13g2_buf_1
.ends gabrix_trim_word

* any code, one bit per binary digit
.subckt gabrix_trim_code trim0 trim1 trim2 trim3 trim4 vdd vss code=26
Xword  trim0 trim1 trim2 trim3 trim4 vdd vss  gabrix_trim_word
+ bit0={floor(code/1)-2*floor(code/2)}   bit1={floor(code/2)-2*floor(code/4)}
+ bit2={floor(code/4)-2*floor(code/8)}   bit3={floor(code/8)-2*floor(code/16)}
+ bit4={floor(code/16)-2*floor(code/32)}
.ends gabrix_trim_code

* typical trim code 26, the code nearest 3.6 GHz at tt
.subckt gabrix_trim_typical trim0 trim1 trim2 trim3 trim4 vdd vss
Xword  trim0 trim1 trim2 trim3 trim4 vdd vss  gabrix_trim_word bit0=0 bit1=1 bit2=0 bit3=1 bit4=1
.ends gabrix_trim_typical

* code 27, one above the typical code, for df/dI
.subckt gabrix_trim_next trim0 trim1 trim2 trim3 trim4 vdd vss
Xword  trim0 trim1 trim2 trim3 trim4 vdd vss  gabrix_trim_word bit0=1 bit1=1 bit2=0 bit3=1 bit4=1
.ends gabrix_trim_next

* ---------------------------------------------------------------------------
* Power-down through a kit buffer, released at release_ns
* ---------------------------------------------------------------------------
.subckt gabrix_pd_control pd vdd vss release_ns=2
Vpd    pd_source vss  pwl(0 {vdd} {release_ns*1n} {vdd} {release_ns*1n+50p} 0)
Xbuf   pd pd_source vdd vss  sg13g2_buf_1
.ends gabrix_pd_control

* ---------------------------------------------------------------------------
* Mixer gate load, 40 um switch and 20 fF of wire
* ---------------------------------------------------------------------------
.subckt gabrix_mixer_load gate vss
XMsw   vss gate vss vss  sg13_lv_nmos w=40u l=0.13u ng=8
Cwire  gate vss  20f
.ends gabrix_mixer_load

* ---------------------------------------------------------------------------
* Generator outputs loaded as in the receiver
* ---------------------------------------------------------------------------
.subckt gabrix_loads lo_i lo_q lo_ib lo_qb tap_i tap_q pd vdd vss
Xload_i   lo_i  vss  gabrix_mixer_load
Xload_q   lo_q  vss  gabrix_mixer_load
Xload_ib  lo_ib vss  gabrix_mixer_load
Xload_qb  lo_qb vss  gabrix_mixer_load

* prescaler first stage on tap_i and its dummy on tap_q, held in reset by pd
Xrst      rst_n pd vdd vss  sg13g2_inv_1
Xpre_i    pre_i pre_ib_i tap_i pre_ib_i rst_n vdd vss  sg13g2_dfrbp_1
Xpre_q    pre_q pre_ib_q tap_q pre_ib_q rst_n vdd vss  sg13g2_dfrbp_1
.ends gabrix_loads
