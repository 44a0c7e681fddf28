* ==============================================================================
* spq_tia.spice  Common-gate thick-oxide current buffer
* ==============================================================================
* Width trades headroom for gain. At 440 um the RF gain A fell to 1.2 and the
* neutralised RF node lost half its skirt. Finger width sets the gate
* resistance, which lags the common gate at RF and with it the -Gm1 drain, so
* the fingers are 8 um.
.subckt spq_tia vdd18 vss vop von drp drn

* common-gate pair
XM1  drp  vdd18  vop  vss  sg13_hv_nmos  w=256u  l=0.45u  ng=32  ; A of 1.80 to 2.13 over the corners (tx, extracted core)
XM2  drn  vdd18  von  vss  sg13_hv_nmos  w=256u  l=0.45u  ng=32  ; matches XM1

.ends spq_tia
