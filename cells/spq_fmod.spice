* ==============================================================================
* spq_fmod.spice  Bandwidth-extended N-path filter-modulator core
* ==============================================================================
* Path k of the P side samples its pin on l(k-1) and dumps it on l(k); the N
* side takes the same pins two phases later.
.subckt spq_fmod vdd vdd18 vss vbn bbip bbin bbqp bbqn l1 l2 l3 l4 vop von trim0 trim1 trim2

* ------------------------------------------------------------------------------
* Baseband input pole
* ------------------------------------------------------------------------------
* The capacitors are inverted lv PMOS gates tied to vdd, because the kit
* recommends at most 174800 um2 of MIM per chip and the filter needs it all.
XRIIP  bbip   fip    vss        rppd          w=2u    l=0.5u            ; 100 ohm, each ohm counts twice in Z_S
XRIIN  bbin   fin    vss        rppd          w=2u    l=0.5u
XRIQP  bbqp   fqp    vss        rppd          w=2u    l=0.5u
XRIQN  bbqn   fqn    vss        rppd          w=2u    l=0.5u
XCIIP  vdd    fip    vdd   vdd  sg13_lv_pmos  w=400u  l=10u    ng=20    ; 49 pF, 7 ns with R_s and R_in
XCIIN  vdd    fin    vdd   vdd  sg13_lv_pmos  w=400u  l=10u    ng=20
XCIQP  vdd    fqp    vdd   vdd  sg13_lv_pmos  w=400u  l=10u    ng=20
XCIQN  vdd    fqn    vdd   vdd  sg13_lv_pmos  w=400u  l=10u    ng=20

* ------------------------------------------------------------------------------
* P side paths
* ------------------------------------------------------------------------------
* isolated input, SW_B and C_B
XSBP1  fip    l4     cbp1  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4     ; 1.9 pF charged in one quarter period
XSBP2  fqn    l1     cbp2  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSBP3  fin    l2     cbp3  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSBP4  fqp    l3     cbp4  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XCBP1  cbp1   vss               cap_cmim      w=35.5u l=35.5u           ; 1.9 pF, Z_S = 2 (R_s + R_in) + 1/(f_LO C_B) = 664 ohm
XCBP2  cbp2   vss               cap_cmim      w=35.5u l=35.5u
XCBP3  cbp3   vss               cap_cmim      w=35.5u l=35.5u
XCBP4  cbp4   vss               cap_cmim      w=35.5u l=35.5u

* mixer, SW_1
XS1P1  cbp1   l1     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4     ; 35 ohm, wider adds RF node junction
XS1P2  cbp2   l2     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1P3  cbp3   l3     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1P4  cbp4   l4     vip   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4

* negative feedback, SW_LB and C_F
XSLP1  cfp1   l1     vip   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12    ; 12 ohm, 4 R_on (1 + A) C_F near 1 ns
XSLP2  cfp2   l2     vip   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XSLP3  cfp3   l3     vip   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XSLP4  cfp4   l4     vip   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XCFP1  vop    cfp1              cap_cmim      w=67u   l=67u             ; 6.7 pF, a = Z_S C_a sets the 48 MHz skirt
XCFP2  vop    cfp2              cap_cmim      w=67u   l=67u
XCFP3  vop    cfp3              cap_cmim      w=67u   l=67u
XCFP4  vop    cfp4              cap_cmim      w=67u   l=67u

* positive feedback, SW_Z, C_R, SW_R and C_Z
* C_R takes its path's charge in the path's phase and gives it to C_Z two
* phases later, so T = C_Z / (f_LO C_R) is a ratio of capacitors.
XSZP1  crp1   l1     vip   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; 70 ohm, C_R settles in 60 ps
XSZP2  crp2   l2     vip   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSZP3  crp3   l3     vip   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSZP4  crp4   l4     vip   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCRP1  crp1   vss               cap_cmim      w=20.2u l=20.2u           ; 0.62 pF, T = 18 ns with C_Z
XCRP2  crp2   vss               cap_cmim      w=20.2u l=20.2u
XCRP3  crp3   vss               cap_cmim      w=20.2u l=20.2u
XCRP4  crp4   vss               cap_cmim      w=20.2u l=20.2u
XSRP1  crp1   l3     czp1  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; matches SW_Z
XSRP2  crp2   l4     czp2  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSRP3  crp3   l1     czp3  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSRP4  crp4   l2     czp4  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCZP1  tapp   czp1              cap_cmim      w=73u   l=73u    m=2      ; 16 pF, two of the largest unit, sets b
XCZP2  tapp   czp2              cap_cmim      w=73u   l=73u    m=2
XCZP3  tapp   czp3              cap_cmim      w=73u   l=73u    m=2
XCZP4  tapp   czp4              cap_cmim      w=73u   l=73u    m=2

* ------------------------------------------------------------------------------
* N side paths
* ------------------------------------------------------------------------------
* isolated input, SW_B and C_B
XSBN1  fin    l4     cbn1  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSBN2  fqp    l1     cbn2  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSBN3  fip    l2     cbn3  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XSBN4  fqn    l3     cbn4  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XCBN1  cbn1   vss               cap_cmim      w=35.5u l=35.5u
XCBN2  cbn2   vss               cap_cmim      w=35.5u l=35.5u
XCBN3  cbn3   vss               cap_cmim      w=35.5u l=35.5u
XCBN4  cbn4   vss               cap_cmim      w=35.5u l=35.5u

* mixer, SW_1
XS1N1  cbn1   l1     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1N2  cbn2   l2     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1N3  cbn3   l3     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS1N4  cbn4   l4     vin   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4

* negative feedback, SW_LB and C_F
XSLN1  cfn1   l1     vin   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XSLN2  cfn2   l2     vin   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XSLN3  cfn3   l3     vin   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XSLN4  cfn4   l4     vin   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
XCFN1  von    cfn1              cap_cmim      w=67u   l=67u
XCFN2  von    cfn2              cap_cmim      w=67u   l=67u
XCFN3  von    cfn3              cap_cmim      w=67u   l=67u
XCFN4  von    cfn4              cap_cmim      w=67u   l=67u

* positive feedback, SW_Z, C_R, SW_R and C_Z
XSZN1  crn1   l1     vin   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSZN2  crn2   l2     vin   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSZN3  crn3   l3     vin   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSZN4  crn4   l4     vin   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCRN1  crn1   vss               cap_cmim      w=20.2u l=20.2u
XCRN2  crn2   vss               cap_cmim      w=20.2u l=20.2u
XCRN3  crn3   vss               cap_cmim      w=20.2u l=20.2u
XCRN4  crn4   vss               cap_cmim      w=20.2u l=20.2u
XSRN1  crn1   l3     czn1  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSRN2  crn2   l4     czn2  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSRN3  crn3   l1     czn3  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XSRN4  crn4   l2     czn4  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XCZN1  tapn   czn1              cap_cmim      w=73u   l=73u    m=2
XCZN2  tapn   czn2              cap_cmim      w=73u   l=73u    m=2
XCZN3  tapn   czn3              cap_cmim      w=73u   l=73u    m=2
XCZN4  tapn   czn4              cap_cmim      w=73u   l=73u    m=2

* ------------------------------------------------------------------------------
* A_Z taps

* ------------------------------------------------------------------------------
* A_Z taps
* ------------------------------------------------------------------------------
* C_R gives its charge to C_Z two phases after it took it, when the own drain
* carries what the opposite drain carried in the path's phase. Each tap
* therefore follows its own drain, which closes the positive loop for the
* differential mode and leaves the common mode damped. The upper capacitor is
* kept small because its load on the drain sets the drain lag.
XCDP1  vop    tapp              cap_cmim      w=15.6u l=15.6u  m=28     ; 10.2 pF over the C_Z plates and wiring, 0.94
XCDN1  von    tapn              cap_cmim      w=15.6u l=15.6u  m=28
XRTP   tapp   vss    vss        rppd          w=0.5u  l=20u             ; DC level, corner far below the band
XRTN   tapn   vss    vss        rppd          w=0.5u  l=20u

* tap trim, one switched unit per bit on the lower side
* A rises from ss to ff, so the tap is lowered once per process corner from
* the tune table to hold A A_Z within 3 %. The tap's phase sets the passband
* centre more than its ratio does, so tt takes the small unit alone.
XCTP0  tapp   ttp0              cap_cmim      w=12.9u l=12.9u           ; 0.25 pF, on at tt and ff
XCTP1  tapp   ttp1              cap_cmim      w=22.4u l=22.4u           ; 0.75 pF, on at ff
XCTN0  tapn   ttn0              cap_cmim      w=12.9u l=12.9u
XCTN1  tapn   ttn1              cap_cmim      w=22.4u l=22.4u
XSTP0  ttp0   trim0  vss   vss  sg13_lv_nmos  w=18u   l=0.13u  ng=3     ; 40 ohm, omega R C near 0.1
XSTP1  ttp1   trim1  vss   vss  sg13_lv_nmos  w=54u   l=0.13u  ng=9     ; 13 ohm, omega R C near 0.1
XSTN0  ttn0   trim0  vss   vss  sg13_lv_nmos  w=18u   l=0.13u  ng=3
XSTN1  ttn1   trim1  vss   vss  sg13_lv_nmos  w=54u   l=0.13u  ng=9

* ------------------------------------------------------------------------------
* Neutralisation
* ------------------------------------------------------------------------------
* The cross capacitors feed (A - 1) C_1 of charge back into each RF node. The
* drain lags its RF node by 17 to 19 degrees, which turns part of C_1 into a
* negative conductance, so C_1 is sized on the extracted core to leave the net
* loss per path positive at every corner.
XC1P   von    vip               cap_cmim      w=15.6u l=15.6u  m=4      ; 1.46 pF, four of the divider's unit
XC1N   vop    vin               cap_cmim      w=15.6u l=15.6u  m=4

* C_1 trim, half a unit more at ss, switched in by the slow-corner bit
* At ss the LO pulses are widened and the drain lag is largest, so half a
* unit more C_1 recovers the weaker sideband there.
XC1TP  von    c1tp              cap_cmim      w=11.03u l=11.03u         ; 0.18 pF, half the divider's unit
XC1TN  vop    c1tn              cap_cmim      w=11.03u l=11.03u
XS1TP  vip    trim2  c1tp  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; 70 ohm, omega R C near 0.1, RF node on the inner strip
XS1TN  vin    trim2  c1tn  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2

* ------------------------------------------------------------------------------
* -Gm1 pair
* ------------------------------------------------------------------------------
XCCP   vip    gp                cap_cmim      w=63.6u l=63.6u           ; 6 pF, gate at 0.87 of the RF node
XCCN   vin    gn                cap_cmim      w=63.6u l=63.6u
XRGP   ng     gp     vss        rppd          w=0.5u  l=20u             ; 10 kohm, far above the gate reactance
XRGN   ng     gn     vss        rppd          w=0.5u  l=20u
XM1P   vop    gp     vss   vss  sg13_lv_nmos  w=400u  l=0.13u  ng=40    ; wide for a low V_DSAT at 12 mA
XM1N   von    gn     vss   vss  sg13_lv_nmos  w=400u  l=0.13u  ng=40

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------
* The replica drain sits where the TIA input does, so the threshold shift with
* drain voltage is the same in both.
XMR1   nr     ng     vss   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=1     ; one finger of -Gm1, 1/40
XMR3   nx     vdd18  nr    vss  sg13_hv_nmos  w=6u    l=0.45u  ng=1     ; TIA current density
XMSF   vdd    nx     ng    vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2     ; level shift from nx to the gates
XMSS   ng     vbn    vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=2 ; 50 uA follower sink
XMBN   pb     vbn    vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=12 ; 300 uA, 1/40 of 12 mA
XMPA   pb     pb     vdd18 vdd18 sg13_hv_pmos w=40u   l=0.45u  ng=4     ; wide for a low drop at 1.62 V
XMPB   nx     pb     vdd18 vdd18 sg13_hv_pmos w=40u   l=0.45u  ng=4
XCNX   nx     vss               cap_cmim      w=26u   l=26u             ; 1 pF, dominant pole of the bias loop

* bias trim
* At ss the hv TIA device is slow and the drain lag is largest, so three more
* mirror units are switched in there, once per process corner, from the tune
* table. The extra 25 % of current lifts the weaker sideband by 1.3 dB.
XMBT   pb     vbn    bt    vss  sg13_lv_nmos  w=4u    l=1u     ng=1  m=3 ; 75 uA, on at ss only
XSBT   bt     trim2  vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1     ; switch in the sources of the trim units

.ends spq_fmod
