Spoquad 8 MHz single-sideband record for the model
* ==============================================================================
* model_tones.sp  8 MHz tone on one sideband, output only
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc
.include benches/modulator.inc
.include benches/lo_pulse.inc

* The same records as the tx bench's 8 MHz pair, saving the output alone.
* benches/model.py sets i_ph and q_ph ahead of this deck, I = cos and Q = sin
* for the upper sideband, I = sin and Q = cos for the lower, and runs the two
* sidebands side by side.
.option reltol=1e-3 trtol=20 klu

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
.param f_bb   = 8e6
.param bb_cm  = 0.15
.param bb_pk  = 0.1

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
