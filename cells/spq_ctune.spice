* ==============================================================================
* spq_ctune.spice  Five-bit differential tuning bank for the output tank
* ==============================================================================
* The vdd pin is unused and stays for the shared port order.
.subckt spq_ctune vdd vss drp drn ctune0 ctune1 ctune2 ctune3 ctune4

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------
XC0   drp   drn     cap_cmim                     w=34u   l=33.2u           ; code 16 peaks at 1448.5 MHz, tt

* ------------------------------------------------------------------------------
* Binary bank
* ------------------------------------------------------------------------------
* Each switch sits between its two MIMs at the virtual ground of the primary.
* Its plates return to vss through rppd, so an open switch swings about
* +-0.25 V around ground and never sees the supply.

* bit 0
XC1A  drp   b0p     cap_cmim                     w=7u    l=7u              ; 74 fF unit, 33 fF on the tank
XC1B  b0n   drn     cap_cmim                     w=7u    l=7u
XM1   b0p   ctune0  b0n  vss  sg13_lv_nmos       w=8u    l=0.13u  ng=1     ; Q about 30 at 1.08 V drive
XR1A  b0p   vss     vss       rppd               w=0.5u  l=60u             ; 31 kohm, costs the tank under 0.01 dB
XR1B  b0n   vss     vss       rppd               w=0.5u  l=60u

* bit 1
XC2A  drp   b1p     cap_cmim                     w=7u    l=14u
XC2B  b1n   drn     cap_cmim                     w=7u    l=14u
XM2   b1p   ctune1  b1n  vss  sg13_lv_nmos       w=16u   l=0.13u  ng=2
XR2A  b1p   vss     vss       rppd               w=0.5u  l=60u
XR2B  b1n   vss     vss       rppd               w=0.5u  l=60u

* bit 2
XC3A  drp   b2p     cap_cmim                     w=14u   l=14u
XC3B  b2n   drn     cap_cmim                     w=14u   l=14u
XM3   b2p   ctune2  b2n  vss  sg13_lv_nmos       w=32u   l=0.13u  ng=4
XR3A  b2p   vss     vss       rppd               w=0.5u  l=60u
XR3B  b2n   vss     vss       rppd               w=0.5u  l=60u

* bit 3
XC4A  drp   b3p     cap_cmim                     w=14u   l=28u
XC4B  b3n   drn     cap_cmim                     w=14u   l=28u
XM4   b3p   ctune3  b3n  vss  sg13_lv_nmos       w=64u   l=0.13u  ng=8
XR4A  b3p   vss     vss       rppd               w=0.5u  l=60u
XR4B  b3n   vss     vss       rppd               w=0.5u  l=60u

* bit 4
XC5A  drp   b4p     cap_cmim                     w=28u   l=28u
XC5B  b4n   drn     cap_cmim                     w=28u   l=28u
XM5   b4p   ctune4  b4n  vss  sg13_lv_nmos       w=128u  l=0.13u  ng=16
XR5A  b4p   vss     vss       rppd               w=0.5u  l=60u
XR5B  b4n   vss     vss       rppd               w=0.5u  l=60u

.ends spq_ctune
