Spoquad test mode, sequencer through d_cosim on the whole modulator
* ==============================================================================
* testmode.sp  Test sequencer on the whole modulator
* ==============================================================================
.include cells/spoquad.spice
.include benches/tune_table.inc
.include benches/modulator.inc
.include benches/lo_pulse.inc

.option reltol=1e-3 trtol=20

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Clock edges rise at 0.5 ns and every 10 ns after. Reset covers the first
* edge, and the test begins on the second, at 10.5 ns. sel rises settle
* periods later and done settle periods after sel.
*
* In the tt record the flag rose at 27 ns and fell 95 ns after sel rose, 12 ns
* after det dropped from 880 mV through the 120 mV threshold. The sequencer
* judges the flag it saw two periods before the edge that raises done, so 15
* periods leave 34 ns to spare.
.param settle   = 15
.param t_clk    = 10n
.param t_edge   = 50p
.param t_first  = 0.5n
.param t_reset  = 4n
.param t_start  = 8n
.param t_begin  = {t_first + t_clk}
.param f_inband = 8e6
.param f_offset = 48e6
.param bb_cm    = 0.15
.param bb_pk    = 0.1

* The record ends 6 ns after the edge that raises done, where the pass bits
* are read.
.csparam t_stop = {t_begin + 2*settle*t_clk + 6n}

* ------------------------------------------------------------------------------
* Tester clock, reset, start and settle count
* ------------------------------------------------------------------------------
Vclk     clk      0        pulse(0 {vdd} {t_first} {t_edge} {t_edge} {t_clk/2-t_edge} {t_clk})
Vrst     rst_n    0        pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
Vstart   start    0        pwl(0 0 {t_start} 0 {t_start+t_edge} {vdd})
Vset0    set0     0        {vdd*(settle - 2*floor(settle/2))}
Vset1    set1     0        {vdd*(floor(settle/2) - 2*floor(settle/4))}
Vset2    set2     0        {vdd*(floor(settle/4) - 2*floor(settle/8))}
Vset3    set3     0        {vdd*(floor(settle/8) - 2*floor(settle/16))}
Vset4    set4     0        {vdd*(floor(settle/16) - 2*floor(settle/32))}
Vset5    set5     0        {vdd*(floor(settle/32) - 2*floor(settle/64))}
Vset6    set6     0        {vdd*(floor(settle/64) - 2*floor(settle/128))}
Vset7    set7     0        {vdd*(floor(settle/128) - 2*floor(settle/256))}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Every bridge and the sequencer get their own short delays in place of the
* 1 ns default. The flag crosses into the logic at half the supply.
Ain      [clk rst_n start set7 set6 set5 set4 set3 set2 set1 set0 flag]
+        [d_clk d_rst_n d_start d_set7 d_set6 d_set5 d_set4 d_set3 d_set2 d_set1 d_set0 d_flag]
+        tester_in
Aseq     [d_clk d_rst_n d_start d_set7 d_set6 d_set5 d_set4 d_set3 d_set2 d_set1 d_set0 d_flag]
+        [d_sel d_pass_inband d_pass_offset d_done]
+        sequencer
Aout     [d_sel d_pass_inband d_pass_offset d_done]
+        [sel pass_inband pass_offset done]
+        tester_out

.model tester_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sequencer   d_cosim simulation="ivlng" sim_args=["testmode.vvp"] delay=100p
.model tester_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* ------------------------------------------------------------------------------
* Baseband, I = cos and Q = sin for the upper sideband
* ------------------------------------------------------------------------------
* sel fades the source from the in-band to the offset tone over its own edge.
Bshare   share    0        V = max(0, min(1, v(sel)/vdd))
Bbip     bbs_ip   0        V = bb_cm + bb_pk*((1-v(share))*cos(2*pi*f_inband*time)
+                                            + v(share)*cos(2*pi*f_offset*time))
Bbin     bbs_in   0        V = bb_cm - bb_pk*((1-v(share))*cos(2*pi*f_inband*time)
+                                            + v(share)*cos(2*pi*f_offset*time))
Bbqp     bbs_qp   0        V = bb_cm + bb_pk*((1-v(share))*sin(2*pi*f_inband*time)
+                                            + v(share)*sin(2*pi*f_offset*time))
Bbqn     bbs_qn   0        V = bb_cm - bb_pk*((1-v(share))*sin(2*pi*f_inband*time)
+                                            + v(share)*sin(2*pi*f_offset*time))
Rbip     bbs_ip   bbip     50
Rbin     bbs_in   bbin     50
Rbqp     bbs_qp   bbqp     50
Rbqn     bbs_qn   bbqn     50

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
* ngspice lowers trtol to 1 when XSPICE devices are present, and xtrtol
* keeps the 20 of the tx bench. On an 80 ns record of the schematic core it
* took 2.7 times less CPU than trtol 1 and moved det by under 1 mV.
.control
set xtrtol=20
save v(vdd) v(det) v(flag) v(vth) v(sel) v(pass_inband) v(pass_offset) v(done) v(rfout)
tran 10p $&t_stop 0 10p
wrdata testmode.txt v(vdd) v(det) v(flag) v(vth) v(sel) v(pass_inband) v(pass_offset) v(done) v(rfout)
.endc

.end
