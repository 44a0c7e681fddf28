* ==============================================================================
* spq_cmp.spice  Continuous-time comparator with hysteresis
* ==============================================================================
.subckt spq_cmp vdd vss vbn vbp inp inn flag

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* PMOS inputs because det and vth sit within a few hundred mV of vss. The
* pair's well is tied to its source, which keeps the tail in saturation at
* 1.08 V.
XMT   tail  vbp   vdd   vdd   sg13_lv_pmos  w=8u    l=1u     ng=1        ; unit source, 25 uA tail
XMIP  a     inp   tail  tail  sg13_lv_pmos  w=8u    l=0.5u   ng=1        ; near weak inversion, least overdrive
XMIN  b     inn   tail  tail  sg13_lv_pmos  w=8u    l=0.5u   ng=1        ; matches XMIP

* ------------------------------------------------------------------------------
* Latching load
* ------------------------------------------------------------------------------
* The cross pair is 1.25 times the diodes, which gives about 20 mV of
* hysteresis at every corner.
XMLA  a     a     vss   vss   sg13_lv_nmos  w=2u    l=1u     ng=1        ; diode load
XMLB  b     b     vss   vss   sg13_lv_nmos  w=2u    l=1u     ng=1        ; diode load
XMXA  a     b     vss   vss   sg13_lv_nmos  w=2.5u  l=1u     ng=1        ; 1.25 times XMLA
XMXB  b     a     vss   vss   sg13_lv_nmos  w=2.5u  l=1u     ng=1        ; 1.25 times XMLB

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
XMSA  c     a     vss   vss   sg13_lv_nmos  w=2u    l=1u     ng=1        ; copies XMLA
XMSB  o     b     vss   vss   sg13_lv_nmos  w=2u    l=1u     ng=1        ; copies XMLB
XMPC  c     c     vdd   vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=1        ; mirror diode
XMPO  o     c     vdd   vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=1        ; matches XMPC

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
XMON  flag  o     vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1        ; minimum length, fast edges
XMOP  flag  o     vdd   vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1        ; twice XMON for mobility

.ends spq_cmp
