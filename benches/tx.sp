Spoquad transmit records, 8 and 48 MHz single-sideband tones
* ==============================================================================
* tx.sp  Output power, skirt, sideband and supply power
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc

* A looser step control keeps a 0.4 us record near 2.5 CPU-minutes and moved
* the 8 MHz output by under 0.03 dB against reltol 1e-4.
.option reltol=1e-3 trtol=20

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param f_lo   = 1448.5e6
.param t_lo   = {1/f_lo}
.param f_bb   = 8e6
.param bb_cm  = 0.15
.param bb_pk  = 0.1
.param vth_level = 0.12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvdd     vdd      0        {vdd}
Vvdd18   vdd18    0        {vdd18}

* ------------------------------------------------------------------------------
* LO phases, 50 ohm sources with 30 ps edges
* ------------------------------------------------------------------------------
* Each phase rests high and drops for three quarters of a period, so at the
* operating point every switch is closed and no capacitor plate floats. The
* phases then fall in turn and run at 25 % from the second period on.
Vlo1     los1     0        pulse({vdd} 0 {0.25*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo2     los2     0        pulse({vdd} 0 {0.50*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo3     los3     0        pulse({vdd} 0 {0.75*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Vlo4     los4     0        pulse({vdd} 0 {1.00*t_lo} 30p 30p {0.75*t_lo-30p} {t_lo})
Rlo1     los1     lo1      50
Rlo2     los2     lo2      50
Rlo3     los3     lo3      50
Rlo4     los4     lo4      50

* ------------------------------------------------------------------------------
* Baseband, I = cos and Q = sin for the upper sideband
* ------------------------------------------------------------------------------
Vbip     bbs_ip   0        sin({bb_cm} {bb_pk} {f_bb} 0 0  90)
Vbin     bbs_in   0        sin({bb_cm} {bb_pk} {f_bb} 0 0 270)
Vbqp     bbs_qp   0        sin({bb_cm} {bb_pk} {f_bb} 0 0   0)
Vbqn     bbs_qn   0        sin({bb_cm} {bb_pk} {f_bb} 0 0 180)
Rbip     bbs_ip   bbip     50
Rbin     bbs_in   bbin     50
Rbqp     bbs_qp   bbqp     50
Rbqn     bbs_qn   bbqn     50

* ------------------------------------------------------------------------------
* Tune code and threshold
* ------------------------------------------------------------------------------
Vct0     ctune0   0        {vdd*tb0}
Vct1     ctune1   0        {vdd*tb1}
Vct2     ctune2   0        {vdd*tb2}
Vct3     ctune3   0        {vdd*tb3}
Vct4     ctune4   0        {vdd*tb4}
Vvth     vth_set  0        {vth_level}
Rvth     vth_set  vth      10k

* ------------------------------------------------------------------------------
* Modulator and load
* ------------------------------------------------------------------------------
Xtx      vdd  vdd18  0  bbip  bbin  bbqp  bbqn  lo1  lo2  lo3  lo4
+        ctune0  ctune1  ctune2  ctune3  ctune4  vth  rfout  det  flag  spoquad
Rload    rfout    0        50
Cflag    flag     0        10f

* ------------------------------------------------------------------------------
* Records
* ------------------------------------------------------------------------------
* The run starts from the operating point, which is near the periodic steady
* state, so 150 ns settles it and 250 ns holds whole cycles of both tones.
.control
save v(rfout) v(xtx.xfmod.vip) v(vdd) v(vdd18) i(vvdd) i(vvdd18) v(xtx.vop) v(xtx.von) v(xtx.drp) v(xtx.drn) @n.xtx.xfmod.xm1p.nsg13_lv_nmos[vdss] @n.xtx.xfmod.xm1n.nsg13_lv_nmos[vdss] @n.xtx.xtia.xm1.nsg13_hv_nmos[vdss] @n.xtx.xtia.xm2.nsg13_hv_nmos[vdss]

tran 10p 400n 0 10p
linearize
wrdata tx8.txt v(rfout) v(xtx.xfmod.vip) v(vdd) v(vdd18) i(vvdd) i(vvdd18) v(xtx.vop) v(xtx.von) v(xtx.drp) v(xtx.drn) @n.xtx.xfmod.xm1p.nsg13_lv_nmos[vdss] @n.xtx.xfmod.xm1n.nsg13_lv_nmos[vdss] @n.xtx.xtia.xm1.nsg13_hv_nmos[vdss] @n.xtx.xtia.xm2.nsg13_hv_nmos[vdss]

alterparam f_bb = 48e6
reset
tran 10p 400n 0 10p
linearize v(rfout)
wrdata tx48.txt v(rfout)
.endc

.end
