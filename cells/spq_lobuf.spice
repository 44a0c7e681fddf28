* ==============================================================================
* spq_lobuf.spice  Four-stage inverter buffer for one LO phase
* ==============================================================================
.subckt spq_lobuf vdd vss in out slow

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* input stage
XM1  stage1  in      vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1    ; 19 fF at the pin keeps the 50 ohm edge sharp
XM2  stage1  in      vdd  vdd  sg13_lv_pmos  w=7u    l=0.13u  ng=2    ; P/N 2.3 puts the trip point near vdd/2

* second stage
XM3  stage2  stage1  vss  vss  sg13_lv_nmos  w=7.5u  l=0.13u  ng=2    ; taper of about 2.3 per stage
XM4  stage2  stage1  vdd  vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4    ; rise and fall delays match at tt

* third stage
* At ss the switch thresholds rise and vdd falls to 1.08 V, so adjacent phases
* part at the switch threshold and the RF node carries its residual charge
* into the next path, which moves the passband below the carrier. There the
* slow-corner bit opens XS6, and the weaker pull-up delays each falling edge.
XM5  stage3  stage2  vss  vss  sg13_lv_nmos  w=17u   l=0.13u  ng=4    ; taper of about 2.5 into the output stage
XM6  stage3  stage2  vdd  vdd  sg13_lv_pmos  w=17u   l=0.13u  ng=4    ; alone at ss, where it widens the pulse by about 50 ps
XM6S stage3  stage2  p6   vdd  sg13_lv_pmos  w=27u   l=0.13u  ng=6    ; with XM6 the pulse width of tt and ff is kept
XS6  p6     slow    vdd  vdd  sg13_lv_pmos  w=56u   l=0.13u  ng=8    ; opened by the slow-corner bit

* output stage
* The switch gates load the output far more above their threshold than
* below it, so the vdd/2 crossing comes early on a rise and late on a fall.
* The pull-down is made strong (P/N 1.56) so the two delays nearly match,
* and the chain leaves the pulse 1 to 7 ps narrower than at the input.
XM7  out     stage3  vss  vss  sg13_lv_nmos  w=50u   l=0.13u  ng=10   ; matches the late fall, see above
XM8  out     stage3  vdd  vdd  sg13_lv_pmos  w=78u   l=0.13u  ng=16   ; 44 ps rise (10 to 90 %) into the drawn core at tt

* switch gate wiring
XC1  out     vss                cparasitic    c=30f

.ends spq_lobuf
