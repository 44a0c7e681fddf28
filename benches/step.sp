Spoquad baseband step, envelope for the pole fit
* ==============================================================================
* step.sp  Envelope of rfout after a step on I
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
.param t_step = 50n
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
save v(rfout)
tran 10p 300n 0 10p
linearize v(rfout)
wrdata step.txt v(rfout)
.endc

.end
