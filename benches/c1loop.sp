Spoquad C_1 cross loop with every switch open
* ==============================================================================
* c1loop.sp  Residual RF node capacitance and gain A in the LO gap
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param bb_cm = 0.15

* ------------------------------------------------------------------------------
* Supplies, baseband at its common mode, LO phases low
* ------------------------------------------------------------------------------
* With every LO pin low every mixer and feedback switch is open, the state of
* a gap between adjacent phases. The RF nodes then hold only their own
* capacitance and C_1, and the cross loop through both -Gm1 devices stands
* alone. The RF nodes and the plates behind the open switches have no DC path
* but leakage, so the operating point needs gmin stepping. They settle 7 to
* 11 mV below the 0.15 V common mode that they hold while switching (tt).
Vvdd     vdd      0        {vdd}
Vvdd18   vdd18    0        {vdd18}
Vbb      bbs      0        {bb_cm}
Rbip     bbs      bbip     50
Rbin     bbs      bbin     50
Rbqp     bbs      bbqp     50
Rbqn     bbs      bbqn     50
Rlo1     lo1      0        50
Rlo2     lo2      0        50
Rlo3     lo3      0        50
Rlo4     lo4      0        50

* tune code and core trims of this corner
Vct0     ctune0   0        {vdd*tb0}
Vct1     ctune1   0        {vdd*tb1}
Vct2     ctune2   0        {vdd*tb2}
Vct3     ctune3   0        {vdd*tb3}
Vct4     ctune4   0        {vdd*tb4}
Vtr0     trim0    0        {vdd*tz0}
Vtr1     trim1    0        {vdd*tz1}
Vtr2     trim2    0        {vdd*tz2}
Vvth     vth      0        0.12

Xtx      vdd  vdd18  0  bbip  bbin  bbqp  bbqn  lo1  lo2  lo3  lo4
+        ctune0  ctune1  ctune2  ctune3  ctune4  vth  rfout  det  flag  trim0  trim1  trim2
+        spoquad
Rload    rfout    0        50
Cflag    flag     0        10f

* ------------------------------------------------------------------------------
* Differential probe current at the RF nodes
* ------------------------------------------------------------------------------
* One ampere flows into vip and out of vin. Each RF node then carries half the
* differential voltage, so its admittance is 2 / (v(vip) - v(vin)), and its
* imaginary part over omega is the residual C_p - (A - 1) C_1 of one side.
* A drain that lags its RF node by phi gives the same C_1 a conductance of
* -omega C_1 A sin(phi), so the real part is printed too.
Iprobe   xtx.xfmod.vin  xtx.xfmod.vip  dc 0 ac 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
ac lin 1 1448.5meg 1448.5meg
let vd     = v(xtx.xfmod.vip) - v(xtx.xfmod.vin)
let y_side = 2 / vd
let c_side = imag(y_side) / (2 * pi * real(frequency))
let g_side = real(y_side)
let a_open = -(v(xtx.vop) - v(xtx.von)) / vd
let c_res_ff  = c_side * 1e15
let g_res_us  = g_side * 1e6
let gain_open = mag(a_open)
let lag_deg   = -180 / pi * cph(a_open)
print c_res_ff g_res_us gain_open lag_deg
.endc

.end
