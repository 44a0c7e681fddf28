* ==============================================================================
* spq_xfmr.spice  Lumped 1.4:1 output transformer with centre tap
* ==============================================================================
* The kit has no inductor model, so this cell alone uses ideal L, K and R.
* Losses are series resistors set for Q 10 at 1448.5 MHz and 27 C (TNOM). They
* carry the TopMetal2 coefficient TC1RSTM2 of 3800 ppm/K, from section 2.13 of
* the SG13G2 Process Specification.
.subckt spq_xfmr drp drn vdd18 rfout vss

.param omega  = {6.283185307*1448.5e6}
.param lhalf  = 1.5625n
.param lsec   = 2.55n
.param khalf  = 0.6
.param ksec   = {0.75*sqrt((1+khalf)/2)}
.param qcoil  = 10
.param tcr    = 3.8e-3

* ------------------------------------------------------------------------------
* Primary, two coupled halves
* ------------------------------------------------------------------------------
L1  drp    tap1   {lhalf}                                       ; 2 x 1.5625 nH x (1 + 0.6) = 5 nH
R1  tap1   vdd18  {omega*lhalf*(1+khalf)/qcoil}  tc1={tcr}      ; 2.28 ohm, half the primary loss
L2  tap2   drn    {lhalf}
R2  vdd18  tap2   {omega*lhalf*(1+khalf)/qcoil}  tc1={tcr}

* ------------------------------------------------------------------------------
* Secondary
* ------------------------------------------------------------------------------
L3  rfout  sec    {lsec}                                        ; 1.4:1 against the 5 nH primary
R3  sec    vss    {omega*lsec/qcoil}             tc1={tcr}      ; 2.32 ohm

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
K12  L1  L2  {khalf}                                            ; assumed for a centre-tapped spiral
K13  L1  L3  {ksec}                                             ; 0.67 per half gives k = 0.75 overall
K23  L2  L3  {ksec}

.ends spq_xfmr
