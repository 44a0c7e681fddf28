Spoquad baseband step, envelope for the pole fit
* ==============================================================================
* step.sp  Envelope of rfout after a step on I
* ==============================================================================
.include cells/spoquad.spice
.include cells/spq_bias.spice
.include cells/spq_lobuf.spice
.include cells/spq_fmod.spice
.include cells/spq_tia.spice
.include cells/spq_ctune.spice
.include cells/spq_xfmr.spice
.include cells/spq_det.spice
.include cells/spq_cmp.spice
.include benches/tune_table.inc
.include benches/modulator.inc
.include benches/lo_smooth.inc

* The leaf cells are included by name so that the deck also runs where the
* configuration lists spq_fmod alone. A looser step control moved the 8 MHz
* output by under 0.03 dB against reltol 1e-4. KLU solves the same matrix in
* less time.
.option reltol=1e-3 trtol=20 klu

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param t_step = 10n
.param bb_cm  = 0.15
.param bb_step = 0.1

* ------------------------------------------------------------------------------
* Baseband, a 200 mV differential step on I with a 0.5 ns edge
* ------------------------------------------------------------------------------
Vbip     bbs_ip   0        pwl(0 {bb_cm} {t_step} {bb_cm} {t_step+0.5n} {bb_cm+bb_step})
Vbin     bbs_in   0        pwl(0 {bb_cm} {t_step} {bb_cm} {t_step+0.5n} {bb_cm-bb_step})
Vbqp     bbs_qp   0        {bb_cm}
Vbqn     bbs_qn   0        {bb_cm}
Rbip     bbs_ip   bbip     50
Rbin     bbs_in   bbin     50
Rbqp     bbs_qp   bbqp     50
Rbqn     bbs_qn   bbqn     50

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
.control
save v(rfout) v(xtx.xfmod.vip) v(xtx.vop) v(xtx.xfmod.tapp)
tran 10p 140n 0 10p
linearize v(rfout) v(xtx.xfmod.vip) v(xtx.vop) v(xtx.xfmod.tapp)
wrdata step.txt v(rfout) v(xtx.xfmod.vip) v(xtx.vop) v(xtx.xfmod.tapp)
.endc

.end
