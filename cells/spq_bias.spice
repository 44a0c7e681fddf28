* ==============================================================================
* spq_bias.spice  Constant-gm current reference with start-up
* ==============================================================================
.subckt spq_bias vdd vss vbn vbp

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* nmos pair
XM1  vbn    vbn   vss    vss  sg13_lv_nmos  w=4u    l=1u     ng=1        ; unit sink, so vbn mirrors 25 uA
XM2  vbp    vbn   degen  vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=8   ; eight units, so ln 8 sets the drop on XR1
XR1  degen  vss   vss         rsil          w=0.5u  l=415u               ; 25 uA at tt, TC cancels U_T

* pmos mirror
XM3  vbn    vbp   vdd    vdd  sg13_lv_pmos  w=8u    l=1u     ng=1        ; unit source into XM1
XM4  vbp    vbp   vdd    vdd  sg13_lv_pmos  w=8u    l=1u     ng=1        ; unit diode, so vbp mirrors 25 uA

* decoupling
XC1  vbn    vss               cap_cmim      w=18u   l=18u                ; 0.5 pF, smooths supply steps under light load
XC2  vbp    vdd               cap_cmim      w=18u   l=18u                ; 0.5 pF to vdd, so vbp rides supply steps

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XM5  kick   vbn   vdd    vdd  sg13_lv_pmos  w=0.3u  l=10u    ng=1        ; weak pull-up, under 1 uA once vbn is up
XM6  kick   vbn   vss    vss  sg13_lv_nmos  w=1u    l=1u     ng=1        ; outruns XM5 as soon as the core conducts
XM7  vbp    kick  vbn    vss  sg13_lv_nmos  w=0.5u  l=1u     ng=1        ; bleeds vbp into vbn while the core is off

.ends spq_bias
