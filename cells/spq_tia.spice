* ==============================================================================
* spq_tia.spice  Common-gate thick-oxide current buffer
* ==============================================================================
* Width is set for an input resistance near 20 ohm, the -Gm1 load. At ss_cold
* the sources then sit near 0.45 V at 9 mA, and 0.55 V would need about 1200 um.
.subckt spq_tia vdd18 vss vop von drp drn

* common-gate pair
XM1  drp  vdd18  vop  vss  sg13_hv_nmos  w=440u  l=0.45u  ng=44  ; 20.5 ohm input at 9 mA and 1448.5 MHz, tt
XM2  drn  vdd18  von  vss  sg13_hv_nmos  w=440u  l=0.45u  ng=44  ; matches XM1

.ends spq_tia
