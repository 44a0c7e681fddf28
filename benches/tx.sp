Spoquad transmit records, 8 and 48 MHz single-sideband tones
* ==============================================================================
* tx.sp  Output power, skirt, sideband and supply power
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc
.include benches/modulator.inc

* A looser step control keeps a 0.4 us record near 2.5 CPU-minutes and moved
* the 8 MHz output by under 0.03 dB against reltol 1e-4.
.option reltol=1e-3 trtol=20

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param f_bb   = 8e6
.param bb_cm  = 0.15
.param bb_pk  = 0.1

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
