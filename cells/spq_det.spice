* ==============================================================================
* spq_det.spice  Square-law RMS detector with idle replica
* ==============================================================================
.subckt spq_det vdd vss vbn vbp rfin det

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
XMPB  vg    vbp   vdd   vdd   sg13_lv_pmos  w=4u     l=1u     ng=1        ; half a unit source, 12.5 uA
XMB   vg    vg    vss   vss   sg13_lv_nmos  w=12u    l=0.25u  ng=1        ; copy of XMD, puts vg near threshold
XCB   vg    vss               cap_cmim      w=10u    l=10u                ; 150 fF, holds vg against carrier leaking back

* ------------------------------------------------------------------------------
* Detector and replica
* ------------------------------------------------------------------------------
* rfin rests at 0 V, so the tone is coupled onto a gate that vg biases
* through XRD. The replica pair is built the same way with its coupling
* capacitor on vss.
XCD   rfin  gd                cap_cmim      w=11.5u  l=11.5u              ; 200 fF, passes 90% of rfin onto the gate
XRD   vg    gd    vss         rppd          w=0.5u   l=40u                ; 21 kohm, corner well below the carrier
XMD   z     gd    vss   vss   sg13_lv_nmos  w=12u    l=0.25u  ng=1        ; W/L 48 for weak inversion, 23 fF of gate
XCR   gr    vss               cap_cmim      w=11.5u  l=11.5u              ; matches XCD
XRR   vg    gr    vss         rppd          w=0.5u   l=40u                ; matches XRD
XMR   r     gr    vss   vss   sg13_lv_nmos  w=12u    l=0.25u  ng=1        ; matches XMD

* ------------------------------------------------------------------------------
* Subtraction
* ------------------------------------------------------------------------------
* XMPM returns 19/20 of the replica current to z, so XMPZ keeps 5% of it at
* idle. Every PMOS unit then runs at one current density, z sits at the
* voltage of r, and the two NMOS drains match.
XMPR  r     r     vdd   vdd   sg13_lv_pmos  w=4u     l=0.5u   ng=1  m=20  ; twenty units carry the replica
XMPM  z     r     vdd   vdd   sg13_lv_pmos  w=4u     l=0.5u   ng=1  m=19  ; nineteen units, 5% idle offset
XMPZ  z     z     vdd   vdd   sg13_lv_pmos  w=4u     l=0.5u   ng=1        ; one unit carries the difference
XCZ   z     vdd               cap_cmim      w=18u    l=18u                ; 0.5 pF, shunts the carrier off z

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------
XMPO  det   z     vdd   vdd   sg13_lv_pmos  w=4u     l=0.5u   ng=1        ; copy of XMPZ
XRL   det   vss   vss         rppd          w=1u     l=38u                ; 9.9 kohm, -2 dBm lands near 0.6 V
XCF   det   vss               cap_cmim      w=36u    l=36u                ; 1.9 pF, 19 ns with XRL

.ends spq_det
