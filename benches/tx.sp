Spoquad transmit records, 8 and 48 MHz single-sideband tones
* ==============================================================================
* tx.sp  Output power on both sidebands, skirt and supply power
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc
.include benches/modulator.inc
.include benches/lo_pulse.inc

* A looser step control moved the 8 MHz output by under 0.03 dB against
* reltol 1e-4 and takes a third of the time. KLU solves the same matrix in
* less time.
.option reltol=1e-3 trtol=20 klu

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param f_bb   = 8e6
.param bb_cm  = 0.15
.param bb_pk  = 0.1
.param i_ph   = 90
.param q_ph   = 0

* ------------------------------------------------------------------------------
* Baseband, I = cos and Q = sin for the upper sideband
* ------------------------------------------------------------------------------
Vbip     bbs_ip   0        sin({bb_cm} {bb_pk} {f_bb} 0 0 {i_ph})
Vbin     bbs_in   0        sin({bb_cm} {bb_pk} {f_bb} 0 0 {i_ph+180})
Vbqp     bbs_qp   0        sin({bb_cm} {bb_pk} {f_bb} 0 0 {q_ph})
Vbqn     bbs_qn   0        sin({bb_cm} {bb_pk} {f_bb} 0 0 {q_ph+180})
Rbip     bbs_ip   bbip     50
Rbin     bbs_in   bbin     50
Rbqp     bbs_qp   bbqp     50
Rbqn     bbs_qn   bbqn     50

* ------------------------------------------------------------------------------
* -Gm1 saturation monitors
* ------------------------------------------------------------------------------
* One -Gm1 finger per side, outside the modulator, copies the gate and drain
* voltages so that V_DSAT can be read where the extracted core has renamed its
* devices. The copies draw nothing from the modulator.
Bmgp     mgp      0        V = v(xtx.xfmod.gp)
Bmdp     mdp      0        V = v(xtx.vop)
Bmgn     mgn      0        V = v(xtx.xfmod.gn)
Bmdn     mdn      0        V = v(xtx.von)
XMmonp   mdp      mgp      0        0  sg13_lv_nmos  w=10u  l=0.13u  ng=1
XMmonn   mdn      mgn      0        0  sg13_lv_nmos  w=10u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Records
* ------------------------------------------------------------------------------
* The run starts from the operating point, which is near the periodic steady
* state, so 100 ns settles it. The 125 ns window holds one period of the 8 MHz
* tone, and tones 8 MHz apart fall in whole cycles. The 48 MHz record ends
* after three periods of its tone, 62.5 ns, where every product lies a whole
* number of cycles from the tone. The lower sideband takes I = sin and Q = cos.
.control
set upper = ( v(rfout) v(xtx.xfmod.vip) v(vdd) v(vdd18) i(vvdd) i(vvdd18) v(xtx.vop) v(xtx.von) v(xtx.drp) v(xtx.drn) @n.xmmonp.nsg13_lv_nmos[vdss] @n.xmmonn.nsg13_lv_nmos[vdss] @n.xtx.xtia.xm1.nsg13_hv_nmos[vdss] @n.xtx.xtia.xm2.nsg13_hv_nmos[vdss] v(xtx.xfmod.tapp) v(xtx.xfmod.fip) v(xtx.xfmod.gp) )
save $upper
tran 10p 225n 0 10p
linearize
wrdata tx8.txt $upper

alterparam f_bb = 48e6
reset
save v(rfout) v(xtx.xfmod.fip)
tran 10p 162.5n 0 10p
linearize v(rfout) v(xtx.xfmod.fip)
wrdata tx48.txt v(rfout) v(xtx.xfmod.fip)

alterparam f_bb = 8e6
alterparam i_ph = 0
alterparam q_ph = 90
reset
save v(rfout) v(xtx.xfmod.vip) v(xtx.xfmod.fip)
tran 10p 225n 0 10p
linearize v(rfout) v(xtx.xfmod.vip) v(xtx.xfmod.fip)
wrdata tx8lower.txt v(rfout) v(xtx.xfmod.vip) v(xtx.xfmod.fip)
.endc

.end
