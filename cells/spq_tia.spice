* ==============================================================================
* spq_tia.spice  Common-gate thick-oxide current buffer
* ==============================================================================
* Width trades headroom for gain. At 440 um the RF gain A fell to 1.2 and the
* neutralised RF node lost half its skirt, so the sources sit lower: 0.35 V at
* ss_cold, where each side carries 9.4 mA, and 0.28 V at the signal trough (tx
* record on the extracted core).
.subckt spq_tia vdd18 vss vop von drp drn

* common-gate pair
XM1  drp  vdd18  vop  vss  sg13_hv_nmos  w=240u  l=0.45u  ng=24  ; about 25 ohm, A = Gm1 r_0 near 1.6
XM2  drn  vdd18  von  vss  sg13_hv_nmos  w=240u  l=0.45u  ng=24  ; matches XM1

.ends spq_tia
