Spoquad 8 MHz single-sideband records on both sidebands for the model
* ==============================================================================
* model_tones.sp  8 MHz tone on each sideband, output only
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc
.include benches/modulator.inc
.include benches/lo_pulse.inc

* The same records as the tx bench's 8 MHz pair, saving the output alone.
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
* Records
* ------------------------------------------------------------------------------
.control
save v(rfout)
tran 10p 225n 0 10p
linearize v(rfout)
wrdata tone_upper.txt v(rfout)

alterparam i_ph = 0
alterparam q_ph = 90
reset
save v(rfout)
tran 10p 225n 0 10p
linearize v(rfout)
wrdata tone_lower.txt v(rfout)
.endc

.end
