* ==============================================================================
* spq_fmod.spice  Bandwidth-extended N-path filter-modulator core
* ==============================================================================
* Path k of the P side samples its pin on l(k-1) and dumps it on l(k); the N
* side takes the same pins two phases later.
.subckt spq_fmod vdd vdd18 vss vbn bbip bbin bbqp bbqn l1 l2 l3 l4 vop von

* ------------------------------------------------------------------------------
* Baseband input pole
* ------------------------------------------------------------------------------
XRIIP  bbip   fip    vss        rppd          w=2u    l=4u              ; 560 ohm with 8 pF, tau_in 4.5 ns
XRIIN  bbin   fin    vss        rppd          w=2u    l=4u
XRIQP  bbqp   fqp    vss        rppd          w=2u    l=4u
XRIQN  bbqn   fqn    vss        rppd          w=2u    l=4u
XCIIP  fip    vss               cap_cmim      w=73u   l=73u             ; 8 pF
XCIIN  fin    vss               cap_cmim      w=73u   l=73u
XCIQP  fqp    vss               cap_cmim      w=73u   l=73u
XCIQN  fqn    vss               cap_cmim      w=73u   l=73u

* ------------------------------------------------------------------------------
* P side paths
* ------------------------------------------------------------------------------
* isolated input, SW_B and C_B
XSBP1  fip    l4     cbp1  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; 1.35 pF charged in one quarter period
XSBP2  fqn    l1     cbp2  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBP3  fin    l2     cbp3  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBP4  fqp    l3     cbp4  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCBP1  cbp1   vss               cap_cmim      w=30u   l=30u             ; Z_S = 1/(f_LO C_B), about 510 ohm
XCBP2  cbp2   vss               cap_cmim      w=30u   l=30u
XCBP3  cbp3   vss               cap_cmim      w=30u   l=30u
XCBP4  cbp4   vss               cap_cmim      w=30u   l=30u

* mixer, SW_1
XS1P1  cbp1   l1     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4     ; 35 ohm, C_B settles within the phase
XS1P2  cbp2   l2     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1P3  cbp3   l3     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1P4  cbp4   l4     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4

* negative feedback, SW_LB and C_F
XSLP1  cfp1   l1     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4     ; 4 R_on (1+A) C_F stays under 1 ns
XSLP2  cfp2   l2     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSLP3  cfp3   l3     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSLP4  cfp4   l4     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XCFP1  vop    cfp1              cap_cmim      w=40u   l=40u             ; 2.4 pF, Miller (1 + A) sets a
XCFP2  vop    cfp2              cap_cmim      w=40u   l=40u
XCFP3  vop    cfp3              cap_cmim      w=40u   l=40u
XCFP4  vop    cfp4              cap_cmim      w=40u   l=40u

* positive feedback, SW_Z, R_Z and C_Z
XSZP1  rzp1   l1     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4     ; in series with R_Z
XSZP2  rzp2   l2     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSZP3  rzp3   l3     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSZP4  rzp4   l4     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XRZP1  rzp1   czp1   vss        rppd          w=4u    l=4u              ; 300 ohm with the switch, T = 4 R_Z C_Z = 12 ns
XRZP2  rzp2   czp2   vss        rppd          w=4u    l=4u
XRZP3  rzp3   czp3   vss        rppd          w=4u    l=4u
XRZP4  rzp4   czp4   vss        rppd          w=4u    l=4u
XCZP1  tapp   czp1              cap_cmim      w=65u   l=65u             ; 6.3 pF, more gave a pole Q of 2.9 at ss_cold
XCZP2  tapp   czp2              cap_cmim      w=65u   l=65u
XCZP3  tapp   czp3              cap_cmim      w=65u   l=65u
XCZP4  tapp   czp4              cap_cmim      w=65u   l=65u

* ------------------------------------------------------------------------------
* N side paths
* ------------------------------------------------------------------------------
* isolated input, SW_B and C_B
XSBN1  fin    l4     cbn1  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBN2  fqp    l1     cbn2  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBN3  fip    l2     cbn3  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBN4  fqn    l3     cbn4  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCBN1  cbn1   vss               cap_cmim      w=30u   l=30u
XCBN2  cbn2   vss               cap_cmim      w=30u   l=30u
XCBN3  cbn3   vss               cap_cmim      w=30u   l=30u
XCBN4  cbn4   vss               cap_cmim      w=30u   l=30u

* mixer, SW_1
XS1N1  cbn1   l1     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1N2  cbn2   l2     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1N3  cbn3   l3     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1N4  cbn4   l4     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4

* negative feedback, SW_LB and C_F
XSLN1  cfn1   l1     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSLN2  cfn2   l2     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSLN3  cfn3   l3     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSLN4  cfn4   l4     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XCFN1  von    cfn1              cap_cmim      w=40u   l=40u
XCFN2  von    cfn2              cap_cmim      w=40u   l=40u
XCFN3  von    cfn3              cap_cmim      w=40u   l=40u
XCFN4  von    cfn4              cap_cmim      w=40u   l=40u

* positive feedback, SW_Z, R_Z and C_Z
XSZN1  rzn1   l1     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSZN2  rzn2   l2     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSZN3  rzn3   l3     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSZN4  rzn4   l4     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XRZN1  rzn1   czn1   vss        rppd          w=4u    l=4u
XRZN2  rzn2   czn2   vss        rppd          w=4u    l=4u
XRZN3  rzn3   czn3   vss        rppd          w=4u    l=4u
XRZN4  rzn4   czn4   vss        rppd          w=4u    l=4u
XCZN1  tapn   czn1              cap_cmim      w=65u   l=65u
XCZN2  tapn   czn2              cap_cmim      w=65u   l=65u
XCZN3  tapn   czn3              cap_cmim      w=65u   l=65u
XCZN4  tapn   czn4              cap_cmim      w=65u   l=65u

* ------------------------------------------------------------------------------
* A_Z taps
* ------------------------------------------------------------------------------
* Each tap follows the opposite drain, so the positive loop closes only for the
* differential mode and the common mode stays damped.
XCDP1  von    tapp              cap_cmim      w=40u   l=40u             ; 2.4 pF over 2.67 pF, A_Z = 0.9
XCDP2  tapp   vss               cap_cmim      w=13.3u l=13.3u
XCDN1  vop    tapn              cap_cmim      w=40u   l=40u
XCDN2  tapn   vss               cap_cmim      w=13.3u l=13.3u
XRTP   tapp   vss    vss        rppd          w=0.5u  l=20u             ; DC level, corner far below the band
XRTN   tapn   vss    vss        rppd          w=0.5u  l=20u

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
* The cross capacitors feed (A - 1) C_1 of charge back into each RF node, which
* cancels most of its parasitic. Without them the carry-over from one path to
* the next cost 10 dB of gain and half the skirt.
XC1P   von    vip               cap_cmim      w=30u   l=30u             ; 1.35 pF, more left a slow mode at ss_cold
XC1N   vop    vin               cap_cmim      w=30u   l=30u

* ------------------------------------------------------------------------------
* -Gm1 pair
* ------------------------------------------------------------------------------
XCCP   vip    gp                cap_cmim      w=45u   l=45u             ; 3 pF, about 7 C_gs
XCCN   vin    gn                cap_cmim      w=45u   l=45u
XRGP   ng     gp     vss        rppd          w=0.5u  l=20u             ; 10 kohm, far above the gate reactance
XRGN   ng     gn     vss        rppd          w=0.5u  l=20u
XM1P   vop    gp     vss   vss  sg13_lv_nmos  w=300u  l=0.13u  ng=30    ; about 90 mS at 11.25 mA
XM1N   von    gn     vss   vss  sg13_lv_nmos  w=300u  l=0.13u  ng=30

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------
* The replica drain sits where the TIA input does, so the threshold shift with
* drain voltage is the same in both.
XMR1   nr     ng     vss   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=1     ; one finger of -Gm1, 1/30
XMR3   nx     vdd18  nr    vss  sg13_hv_nmos  w=15u   l=0.45u  ng=1     ; TIA current density
XMSF   vdd    nx     ng    vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; level shift from nx to the gates
XMSS   ng     vbn    vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=2 ; 50 uA follower sink
XMBN   pb     vbn    vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=15 ; 375 uA, 1/30 of 11.25 mA
XMPA   pb     pb     vdd18 vdd18 sg13_hv_pmos w=40u   l=0.45u  ng=4     ; wide for a low drop at 1.62 V
XMPB   nx     pb     vdd18 vdd18 sg13_hv_pmos w=40u   l=0.45u  ng=4
XCNX   nx     vss               cap_cmim      w=26u   l=26u             ; 1 pF, dominant pole of the bias loop

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XWVIP  vip    vss    cparasitic c=15f
XWVIN  vin    vss    cparasitic c=15f
XWVOP  vop    vss    cparasitic c=25f
XWVON  von    vss    cparasitic c=25f
XWTP   tapp   vss    cparasitic c=10f
XWTN   tapn   vss    cparasitic c=10f
XWL1   l1     vss    cparasitic c=30f
XWL2   l2     vss    cparasitic c=30f
XWL3   l3     vss    cparasitic c=30f
XWL4   l4     vss    cparasitic c=30f

.ends spq_fmod
