Spoquad upper 8 MHz record for the model
* ==============================================================================
* model_tones.sp  Upper 8 MHz tone, output only
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc
.include benches/modulator.inc
.include benches/lo_pulse.inc

* The tx bench's upper 8 MHz record, saving the output alone. The model's
* lower sideband is compared with the tx bench's lower record in the docs.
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
* Baseband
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
wrdata tone.txt v(rfout)
.endc

.end
