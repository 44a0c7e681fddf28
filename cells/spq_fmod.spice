* ==============================================================================
* spq_fmod.spice  Bandwidth-extended N-path filter-modulator core
* ==============================================================================
* Path k of the P side samples its pin on l(k-1) and dumps it on l(k); the N
* side takes the same pins two phases later.
.subckt spq_fmod vdd vdd18 vss vbn bbip bbin bbqp bbqn l1 l2 l3 l4 vop von

* ------------------------------------------------------------------------------
* Baseband input pole
* ------------------------------------------------------------------------------
XRIIP  bbip   fip    vss        rppd          w=2u    l=4u              ; 560 ohm with 16 pF, about 3.3 ns once the samplers load it
XRIIN  bbin   fin    vss        rppd          w=2u    l=4u
XRIQP  bbqp   fqp    vss        rppd          w=2u    l=4u
XRIQN  bbqn   fqn    vss        rppd          w=2u    l=4u
XCIIP  fip    vss               cap_cmim      w=73u   l=73u    m=2     ; 16 pF, two of the largest unit
XCIIN  fin    vss               cap_cmim      w=73u   l=73u    m=2
XCIQP  fqp    vss               cap_cmim      w=73u   l=73u    m=2
XCIQN  fqn    vss               cap_cmim      w=73u   l=73u    m=2

* ------------------------------------------------------------------------------
* P side paths
* ------------------------------------------------------------------------------
* isolated input, SW_B and C_B
XSBP1  fip    l4     cbp1  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; 0.95 pF charged in one quarter period
XSBP2  fqn    l1     cbp2  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBP3  fin    l2     cbp3  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBP4  fqp    l3     cbp4  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCBP1  cbp1   vss               cap_cmim      w=25u   l=25u             ; 0.95 pF, Z_S = 1/(f_LO C_B) of 730 ohm plus R_in
XCBP2  cbp2   vss               cap_cmim      w=25u   l=25u
XCBP3  cbp3   vss               cap_cmim      w=25u   l=25u
XCBP4  cbp4   vss               cap_cmim      w=25u   l=25u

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
XCFP1  vop    cfp1              cap_cmim      w=43u   l=43u             ; 2.8 pF, Miller (1 + A) sets most of a
XCFP2  vop    cfp2              cap_cmim      w=43u   l=43u
XCFP3  vop    cfp3              cap_cmim      w=43u   l=43u
XCFP4  vop    cfp4              cap_cmim      w=43u   l=43u

* positive feedback, SW_Z, C_R, SW_R and C_Z
* C_R takes its path's charge in the path's phase and gives it to C_Z two
* phases later, so T = C_Z / (f_LO C_R) is a ratio of capacitors.
XSZP1  crp1   l1     vip   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1     ; C_R settles in 60 ps
XSZP2  crp2   l2     vip   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSZP3  crp3   l3     vip   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSZP4  crp4   l4     vip   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XCRP1  crp1   vss               cap_cmim      w=15.2u l=15.2u           ; 0.36 pF, T = 15 ns with C_Z
XCRP2  crp2   vss               cap_cmim      w=15.2u l=15.2u
XCRP3  crp3   vss               cap_cmim      w=15.2u l=15.2u
XCRP4  crp4   vss               cap_cmim      w=15.2u l=15.2u
XSRP1  crp1   l3     czp1  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1     ; matches SW_Z
XSRP2  crp2   l4     czp2  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSRP3  crp3   l1     czp3  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSRP4  crp4   l2     czp4  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XCZP1  tapp   czp1              cap_cmim      w=73u   l=73u             ; 8 pF, the largest single MIM, sets b
XCZP2  tapp   czp2              cap_cmim      w=73u   l=73u
XCZP3  tapp   czp3              cap_cmim      w=73u   l=73u
XCZP4  tapp   czp4              cap_cmim      w=73u   l=73u

* ------------------------------------------------------------------------------
* N side paths
* ------------------------------------------------------------------------------
* isolated input, SW_B and C_B
XSBN1  fin    l4     cbn1  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBN2  fqp    l1     cbn2  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBN3  fip    l2     cbn3  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSBN4  fqn    l3     cbn4  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCBN1  cbn1   vss               cap_cmim      w=25u   l=25u
XCBN2  cbn2   vss               cap_cmim      w=25u   l=25u
XCBN3  cbn3   vss               cap_cmim      w=25u   l=25u
XCBN4  cbn4   vss               cap_cmim      w=25u   l=25u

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
XCFN1  von    cfn1              cap_cmim      w=43u   l=43u
XCFN2  von    cfn2              cap_cmim      w=43u   l=43u
XCFN3  von    cfn3              cap_cmim      w=43u   l=43u
XCFN4  von    cfn4              cap_cmim      w=43u   l=43u

* positive feedback, SW_Z, C_R, SW_R and C_Z
XSZN1  crn1   l1     vin   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSZN2  crn2   l2     vin   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSZN3  crn3   l3     vin   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSZN4  crn4   l4     vin   vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XCRN1  crn1   vss               cap_cmim      w=15.2u l=15.2u
XCRN2  crn2   vss               cap_cmim      w=15.2u l=15.2u
XCRN3  crn3   vss               cap_cmim      w=15.2u l=15.2u
XCRN4  crn4   vss               cap_cmim      w=15.2u l=15.2u
XSRN1  crn1   l3     czn1  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSRN2  crn2   l4     czn2  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSRN3  crn3   l1     czn3  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XSRN4  crn4   l2     czn4  vss  sg13_lv_nmos  w=5u    l=0.13u  ng=1
XCZN1  tapn   czn1              cap_cmim      w=73u   l=73u
XCZN2  tapn   czn2              cap_cmim      w=73u   l=73u
XCZN3  tapn   czn3              cap_cmim      w=73u   l=73u
XCZN4  tapn   czn4              cap_cmim      w=73u   l=73u

* ------------------------------------------------------------------------------
* A_Z taps
* ------------------------------------------------------------------------------
* C_R gives its charge to C_Z two phases after it took it, when the own drain
* carries what the opposite drain carried in the path's phase. Each tap
* therefore follows its own drain, which closes the positive loop for the
* differential mode and leaves the common mode damped.
XCDP1  vop    tapp              cap_cmim      w=15.6u l=15.6u  m=28     ; 28 units over 1, with C_R, C_Z plates and wiring 0.93
XCDP2  tapp   vss               cap_cmim      w=15.6u l=15.6u  m=1
XCDN1  von    tapn              cap_cmim      w=15.6u l=15.6u  m=28
XCDN2  tapn   vss               cap_cmim      w=15.6u l=15.6u  m=1
XRTP   tapp   vss    vss        rppd          w=0.5u  l=20u             ; DC level, corner far below the band
XRTN   tapn   vss    vss        rppd          w=0.5u  l=20u

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
* The cross capacitors feed (A - 1) C_1 of charge back into each RF node, which
* cancels most of its parasitic. Without them the carry-over from one path to
* the next cost 10 dB of gain and half the skirt.
XC1P   von    vip               cap_cmim      w=15.6u l=15.6u  m=4      ; 1.45 pF, sized on the drawn core, see the design notes
XC1N   vop    vin               cap_cmim      w=15.6u l=15.6u  m=4

* ------------------------------------------------------------------------------
* -Gm1 pair
* ------------------------------------------------------------------------------
XCCP   vip    gp                cap_cmim      w=45u   l=45u             ; 3 pF, about 7 C_gs
XCCN   vin    gn                cap_cmim      w=45u   l=45u
XRGP   ng     gp     vss        rppd          w=0.5u  l=20u             ; 10 kohm, far above the gate reactance
XRGN   ng     gn     vss        rppd          w=0.5u  l=20u
XM1P   vop    gp     vss   vss  sg13_lv_nmos  w=400u  l=0.13u  ng=40    ; wide for a low V_DSAT at 13 mA, A near 1.6
XM1N   von    gn     vss   vss  sg13_lv_nmos  w=400u  l=0.13u  ng=40

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------
* The replica drain sits where the TIA input does, so the threshold shift with
* drain voltage is the same in both.
XMR1   nr     ng     vss   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=1     ; one finger of -Gm1, 1/40
XMR3   nx     vdd18  nr    vss  sg13_hv_nmos  w=6u    l=0.45u  ng=1     ; TIA current density, 54 uA/um
XMSF   vdd    nx     ng    vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; level shift from nx to the gates
XMSS   ng     vbn    vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=2 ; 50 uA follower sink
XMBN   pb     vbn    vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=13 ; 325 uA, 1/40 of 13 mA
XMPA   pb     pb     vdd18 vdd18 sg13_hv_pmos w=40u   l=0.45u  ng=4     ; wide for a low drop at 1.62 V
XMPB   nx     pb     vdd18 vdd18 sg13_hv_pmos w=40u   l=0.45u  ng=4
XCNX   nx     vss               cap_cmim      w=26u   l=26u             ; 1 pF, dominant pole of the bias loop

.ends spq_fmod
