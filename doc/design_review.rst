.. ==============================================================================
.. design_review.rst  Findings of the plan review and their coverage
.. ==============================================================================

=====================
Spoquad design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case,
and the plan was fixed before any circuit was drawn. A second reading of the
plan (cases C1 to C3) came later, when the first-cut circuits existed, so its
cases were checked against simulation. The table lists every finding with its
severity, the fix and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With L_p 2 nH the tank needs 5.9 pF at 1448.5 MHz against a 3.1 pF
       bank, so the output peaks near 1.9 GHz and lands near -7 dBm.
     - high
     - L_p 5 nH, L_s 2.55 nH, k 0.75, Q 10; a fixed MIM puts mid-code on the
       carrier and the bank spans at least +-15 %.
     - tune bench at every corner (32 codes), tune table, tx bench
   * - R2
     - Charge sharing through the vi node capacitance carries one path's
       voltage into the next, a loss of 2 to 4 dB that the budget left out.
     - high
     - The loss is in the baseband equivalent (complex kappa of the pole fit).
       Cross-coupled neutralising capacitors (C_1) supply the node charge from
       the opposite drain.
     - tx bench (vi_mv, sideband_db), project row vi_budget at tt
   * - R3
     - r_0 C_F is 80 ps, so nothing forms the complex pole pair and the
       response is one pole.
     - high
     - A series rppd R_Z in every C_Z path gives the positive path T = 4 R_Z
       C_Z.
     - step bench (pole fit at every corner), tx bench (skirt_48m)
   * - R4
     - The first LO order gave the lower sideband, and the single bin at
       f_LO + f_BB read only the image.
     - medium
     - Pin-to-phase table with lo2 on bbqn for the P side.
     - tx bench, project row sideband at every corner
   * - R5
     - With cross-coupling the hv device needed three times the -Gm1
       overdrive, and vo fell to 0.32 V at ss_cold.
     - high
     - No cross-coupling in the TIA, r_0 = 1/g_m3, replica whose drain sits
       at the TIA input voltage.
     - tx bench (gm1_room_v, hv_room_v), project rows gm1_headroom and
       hv_headroom at every corner
   * - R6
     - signoff refuses a samples row whose samples all print the same, and a
       sample with no stable fit would stop the run.
     - high
     - The mc bench prints q, gain and droop beside keeps; a sample with no
       stable fit scores keeps = 0 and fit_ok = 0.
     - tests of the pole fit (ringing envelope), mc_yield row
   * - R7
     - Fed from 50 ohm with no termination the detector saw twice the
       voltage it sees on rfout.
     - medium
     - The det bench feeds a 50 ohm terminated node from 50 ohm, with one vth
       (0.12 V) for every corner.
     - det bench at every corner
   * - R8
     - At ff_hot with MIM 10 % low the natural frequency rises and the skirt
       falls to 15.25 dB.
     - medium
     - Lower typical natural frequency.
     - tx bench at ff_hot (still open, see section 2)
   * - R9
     - The planned CI came to about 255 CPU-minutes, 128 minutes on two
       cores.
     - high
     - Records of 0.4 us and step runs of 0.3 us from the operating point,
       tstep 10 ps, no shared results.
     - CPU time of every bench in the README
   * - C1
     - The skirt budget rests on a 4 ns input pole that no part provides.
     - high
     - An rppd and MIM pole per baseband pin was added and counted in the
       MIM total (128 pF of 260 pF). The C_B sampling loads that node, so the
       pole is weak (going from 8 to 12 pF moved the skirt by 0.3 dB). The
       skirt now comes from the neutralised N-path loop.
     - tx bench (skirt_48m) at every corner
   * - C2
     - pout_8m and skirt_48m are binding on the extracted core, but the tx
       bench simulates the schematic.
     - high
     - Not built yet. Once spq_fmod is drawn, its layout key makes every
       bench, tx included, load the extracted core, and the schematic items
       stay as separate rows. The mc bench stays on the schematic.
     - pending rows for pout_8m and skirt_48m until the layout exists
   * - C3
     - A real-coefficient H(s) gives both sidebands the same gain, so a fit
       to an I step reads the upper-sideband droop too small.
     - medium
     - The fit carries a complex loss term kappa and fits the complex
       envelope (I and Q together); droop is taken at positive frequency. The
       real-number model is not built yet and must carry the same term.
     - tests of the pole fit (distinct sidebands), step bench, project row
       fit_match

2. Open items
=============

R8 is not closed: the skirt at ff_hot is under 15 dB on the schematic (see
the README for the figure and the run). The sensitivity comes from the
positive loop, whose gain A A_Z - 1 is small, so a 10 % rise of A at ff_hot
widens the band by more than the capacitor spread alone.
