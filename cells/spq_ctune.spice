* ==============================================================================
* spq_ctune.spice  Five-bit differential tuning bank for the output tank
* ==============================================================================
.subckt spq_ctune vdd vss drp drn ctune0 ctune1 ctune2 ctune3 ctune4

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------
XC0   drp   drn     cap_cmim                     w=34u   l=33.2u           ; code 16 peaks at 1448.5 MHz, tt

* ------------------------------------------------------------------------------
* Binary bank
* ------------------------------------------------------------------------------
* Each switch sits between its two MIMs at the virtual ground of the primary.
* Its plates return through rppd to a divider on the inverted code bit, so a
* closed switch sits at vss with its gate at vdd and an open one at vdd/2 with
* its gate at vss. A plate swing of 0.52 V (seen at ff_hot with +3.7 dBm at
* the output) then neither turns an open switch on nor forward-biases its
* junctions, and keeps its gate oxide under 1.2 V. Returning the plates to vdd
* itself put 1.84 V across the oxide there.

* bit 0
XC1A  drp   b0p     cap_cmim                     w=7u    l=7u              ; 74 fF unit, 33 fF on the tank
XC1B  b0n   drn     cap_cmim                     w=7u    l=7u
XM1   b0p   ctune0  b0n  vss  sg13_lv_nmos       w=8u    l=0.13u  ng=1     ; Q about 30 at 1.08 V drive
XR1A  b0p   mid0    vss       rppd               w=0.5u  l=60u             ; 31 kohm, costs the tank under 0.01 dB
XR1B  b0n   mid0    vss       rppd               w=0.5u  l=60u

* bit 1
XC2A  drp   b1p     cap_cmim                     w=7u    l=14u
XC2B  b1n   drn     cap_cmim                     w=7u    l=14u
XM2   b1p   ctune1  b1n  vss  sg13_lv_nmos       w=16u   l=0.13u  ng=2
XR2A  b1p   mid1    vss       rppd               w=0.5u  l=60u
XR2B  b1n   mid1    vss       rppd               w=0.5u  l=60u

* bit 2
XC3A  drp   b2p     cap_cmim                     w=14u   l=14u
XC3B  b2n   drn     cap_cmim                     w=14u   l=14u
XM3   b2p   ctune2  b2n  vss  sg13_lv_nmos       w=32u   l=0.13u  ng=4
XR3A  b2p   mid2    vss       rppd               w=0.5u  l=60u
XR3B  b2n   mid2    vss       rppd               w=0.5u  l=60u

* bit 3
XC4A  drp   b3p     cap_cmim                     w=14u   l=28u
XC4B  b3n   drn     cap_cmim                     w=14u   l=28u
XM4   b3p   ctune3  b3n  vss  sg13_lv_nmos       w=64u   l=0.13u  ng=8
XR4A  b3p   mid3    vss       rppd               w=0.5u  l=60u
XR4B  b3n   mid3    vss       rppd               w=0.5u  l=60u

* bit 4
XC5A  drp   b4p     cap_cmim                     w=28u   l=28u
XC5B  b4n   drn     cap_cmim                     w=28u   l=28u
XM5   b4p   ctune4  b4n  vss  sg13_lv_nmos       w=128u  l=0.13u  ng=16
XR5A  b4p   mid4    vss       rppd               w=0.5u  l=60u
XR5B  b4n   mid4    vss       rppd               w=0.5u  l=60u

* ------------------------------------------------------------------------------
* Plate bias
* ------------------------------------------------------------------------------
* one inverter and a halving divider per bit, high while its switch is open
XMN0  off0  ctune0  vss  vss  sg13_lv_nmos       w=0.5u  l=0.13u  ng=1     ; small, drives 62 kohm and the returns
XMP0  off0  ctune0  vdd  vdd  sg13_lv_pmos       w=1u    l=0.13u  ng=1     ; small, the code is static
XMN1  off1  ctune1  vss  vss  sg13_lv_nmos       w=0.5u  l=0.13u  ng=1
XMP1  off1  ctune1  vdd  vdd  sg13_lv_pmos       w=1u    l=0.13u  ng=1
XMN2  off2  ctune2  vss  vss  sg13_lv_nmos       w=0.5u  l=0.13u  ng=1
XMP2  off2  ctune2  vdd  vdd  sg13_lv_pmos       w=1u    l=0.13u  ng=1
XMN3  off3  ctune3  vss  vss  sg13_lv_nmos       w=0.5u  l=0.13u  ng=1
XMP3  off3  ctune3  vdd  vdd  sg13_lv_pmos       w=1u    l=0.13u  ng=1
XMN4  off4  ctune4  vss  vss  sg13_lv_nmos       w=0.5u  l=0.13u  ng=1
XMP4  off4  ctune4  vdd  vdd  sg13_lv_pmos       w=1u    l=0.13u  ng=1

XRH0  off0  mid0    vss       rppd               w=0.5u  l=60u             ; 31 kohm each, 21 uA while the bit is open
XRL0  mid0  vss     vss       rppd               w=0.5u  l=60u
XRH1  off1  mid1    vss       rppd               w=0.5u  l=60u
XRL1  mid1  vss     vss       rppd               w=0.5u  l=60u
XRH2  off2  mid2    vss       rppd               w=0.5u  l=60u
XRL2  mid2  vss     vss       rppd               w=0.5u  l=60u
XRH3  off3  mid3    vss       rppd               w=0.5u  l=60u
XRL3  mid3  vss     vss       rppd               w=0.5u  l=60u
XRH4  off4  mid4    vss       rppd               w=0.5u  l=60u
XRL4  mid4  vss     vss       rppd               w=0.5u  l=60u

.ends spq_ctune
