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
     - tx bench, project row sideband at every corner; the planted Q-pair
       swap, which model_8m catches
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
       (0.12 V) for every corner, and the testmode bench uses the same vth on
       rfout.
     - det bench at every corner, testmode bench at tt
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
     - Records from the operating point with tstep 10 ps and no shared
       results: tx records of 0.225 us and step runs of 0.14 us on the
       extracted core, whose parallel fingers are merged into one device
       each (design notes, sections 2.4, 2.5 and 5.3).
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

2. Review of the first cut
==========================

The first cut on transistors was reviewed once more, by a reviewer with only
the specification, the plan and the cells, who read its waveforms at tt and
ss_cold and ran crossed corners. The findings below were checked against
those runs, and the table gives what was done for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The fitted natural frequency moved from 8.5 MHz at ss_cold to
       13.6 MHz at ff_hot, because T = 4 R_Z C_Z is an absolute R C, and the
       skirt fell to 13.15 dB at ff_hot.
     - high
     - R_Z is a switched C_R that gives its charge to C_Z two phases later,
       so T = C_Z / (f_LO C_R), and each tap follows its own drain (design
       note 1.9). A was not held by the bias, because it does not follow the
       current (note 1.12). R_in C_in of the input pole is still absolute.
     - tx and step at every corner (step prints fn_mhz and gain_a); step at
       the crossings (note 1.14)
   * - R11
     - The lower sideband was 4.8 dB weaker than the upper one at tt.
     - high
     - The first cut's passband was one pole shifted 5 MHz up (note 1.8). C_1
       moves the centre (note 1.10), and the gain lost when it is centred was
       partly won back with a wider -Gm1 at 13 mA. The tx bench runs both
       sidebands and pout8_dbm is the weaker one. The balance follows the
       drain lag, and with the slow-corner bit and the 8 um TIA fingers it
       is -0.29, -0.51 and +0.03 dB at tt, ss_cold and ff_hot (notes 1.27
       to 1.30).
     - tx bench, project row balance (within 1 dB) at every corner
   * - R12
     - Wiring on the A_Z tap and the C_Z plates pulls A_Z below 0.9.
     - high
     - The divider is 28 units of 0.37 pF over one, with C_R, the C_Z plates
       and the tap wiring counted in its lower capacitor.
     - step and tx print the tap ratio, project row tap_ratio (0.85 to 0.95)
       on the extracted core
   * - R13
     - The neutralisation had under 0.1 pF of margin at ss_cold.
     - high
     - Not done as proposed. A positive residual of 0.2 pF moves the
       passband centre by about 2 dB between the sidebands and costs gain
       (note 1.10), so C_1 is sized for gain and centre on the drawn core and
       the slow mode is watched directly (note 1.11). With every switch open
       the residual is -24, +74 and -58 fF at tt, ss_cold and ff_hot, and the
       drain lag adds a negative conductance (note 1.16).
     - c1loop bench, project row c1_residual (at least 200 fF, unmet);
       pole_q and fit_match at every corner, on the schematic and the
       extracted core; step at the crossings
   * - R14
     - drvstab sank 9 mA per side and stopped at 20 GHz, where mu was still
       falling; the C_1 cross loop had no margin shown.
     - medium
     - drvstab takes the current of a -Gm1 replica at each corner and sweeps
       to 100 GHz (mu has no interior minimum, note 3.4). The C_1 loop is
       shown in the state with every switch open, the one an LO gap gives,
       by the residual capacitance and conductance of the RF node at the
       carrier. There it regenerates at every corner (note 1.16), which is
       why the LO phases overlap.
     - drvstab at every corner; c1loop bench at every corner and at the
       crossings
   * - R15
     - -Gm1 was 35 mV from triode at ss_cold, and the replica's hv device ran
       at half the TIA's current density.
     - medium
     - -Gm1 is 400 um wide (lower V_DSAT at 13 mA), and the replica's hv
       device runs at the TIA's 54 uA/um. The tx bench prints the transistor
       CIM3 (cim3_dbc), which gates nothing.
     - tx bench (gm1_room_v, cim3_dbc), project row gm1_headroom
   * - R16
     - Adjacent LO phases crossed at 0.55 V at the switch gates.
     - medium
     - Not adopted. A skewed buffer opened the gap, but with every switch
       open the C_1 loop regenerates (notes 1.15 and 1.16) and the core rang
       at ss_cold, so the overlapping buffer stays. At ss_cold the pulses
       are now widened by the slow-corner bit, since there the phases parted
       at the switch threshold (note 1.27).
     - lobuf bench (lo_gap_ps at 0.35 V), project row lo_gap at every
       corner, unmet
   * - R17
     - Open tune switches swung about 0.25 V around ground.
     - low
     - Their plates return through an rppd divider on the inverted code bit,
       so an open switch sits at vdd/2 (note 3.5).
     - tune bench at every corner, tx at ff_hot (code 24 leaves three bits
       open)

3. Review of the drawn core
===========================

With the specification built, the drawn core was reviewed a third time. Its
extracted netlist was run in tx records with one change at a time, and the
revised plan was read by one reviewer with only the specification, the plan
and the cells. The findings below led to the redesign of design notes,
sections 1.20 to 1.26.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With the 560 ohm input resistor shorted the skirt fell from 18.18 to
       9.35 dB at tt, so the input pole carried 8.8 dB of it, and at ss_cold
       the step fit found no positive path.
     - high
     - R_in of 100 ohm, C_F, C_Z and C_R grown with the stiffer source, and
       the input capacitor taken from an inverted PMOS gate.
     - tx bench (core_skirt_db, the skirt from the input node), step bench
       (b_over_a, t_ns), project rows core_skirt and pole_pair at every
       corner
   * - R19
     - The net loss per path was -0.11 to +0.15 mS, because the drain lag
       turned C_1 into a negative conductance of 3 to 5 mS.
     - high
     - C_1 cut to 3.5 units with a stiffer source, a 6 pF C_c and a lighter
       divider, so the loss is positive on both sidebands at every corner.
       A switched-capacitor negative conductance C_N was tried and not
       adopted (note 1.24).
     - tx bench (loss_upper_ms, loss_lower_ms), project row path_loss at
       every corner, mismatch run
   * - R20
     - The input resistor stood twice in Z_S (1120 of 1947 ohm) and dropped
       the tone by 1.9 dB at tt and 6.1 dB at ss_cold.
     - high
     - R_in 100 ohm and C_B 1.9 pF, so Z_S is 664 ohm.
     - tx line-up (fin_mv, vi_mv, gate_ratio, gain_a, rfout_mv) at every
       corner, in the README and the datasheet
   * - R21
     - A spread of A from 1.9 to 2.4 spreads A A_Z - 1 and b/a by about
       1.3.
     - high
     - Two switched units on the lower side of each tap, set once per
       process corner from the tune table, hold A A_Z within 2 % over the
       locked corners.
     - step bench (tap_ratio, b_over_a), tx bench (tap_ratio, gain_a), tune
       table tests, project rows tap_ratio and pole_pair
   * - R22
     - Larger capacitors need larger switches, whose buffers would take the
       power past 60 mW.
     - high
     - Switches sized first, the -Gm1 bias cut from 13 to 12 mirror units,
       and the LO buffers kept.
     - tx bench (power_vdd_mw, power_vdd18_mw), row power_typ
   * - R23
     - A loss window of 0.05 to 0.25 mS cannot hold over A with one C_1.
     - high
     - Not met at ss_cold. The loss there was 1.52 mS on the upper
       sideband; the slow-corner bit (wider LO pulses, half a unit more C_1,
       a quarter more bias) took it to 0.46 and 0.37 mS, and with the 8 um
       TIA fingers it is 0.42 and 0.53 mS. The settings with less loss gave
       a lower output or no -Gm1 headroom (notes 1.25 and 1.27 to 1.30).
     - project row path_loss, unmet at ss_cold and listed in signoff/pending
   * - R24
     - A 0.2 pF residual parts the sidebands by 1.3 to 1.8 dB at 500 ohm.
     - medium
     - C_1 set for the centre, so the sidebands lie within 0.6 dB at every
       corner (-0.29, -0.51 and +0.03 dB) with the slow-corner bit and the
       8 um TIA fingers. With every switch open the residual is under 200 fF
       and the node still shows a negative conductance, so the LO phases
       keep their overlap.
     - project rows balance and c1_residual; c1loop bench at every corner
   * - R25
     - The documents omitted the 0.15 V baseband common mode (at 0 V pout_8m
       and skirt_48m fail), pout_8m failing at ss_hot_low, that a begun test
       runs on, and testmode's settle 15.
     - medium
     - Each stated once.
     - README, datasheet, signoff/pending

4. Open items
=============

R8 and R10 are closed for the locked corners: the skirt of the redesigned
core is 17.76, 19.08 and 16.69 dB at tt, ss_cold and ff_hot on the extracted
core. At the ten crossings of the core the fitted skirt is 13.5 to 22.4 dB,
and the fitted gain falls to 1.2 to 2.0 dB at the four with the driver rail
at 1.62 V (note 1.14).

R11, R19, R20 and R24's balance are closed: the net loss per path is positive
on both sidebands at every corner, the weaker sideband gives -0.20, -1.82 and
+0.62 dBm at tt, ss_cold and ff_hot, and the sidebands lie within 0.6 dB.
The mismatch run keeps all 20 samples, and the model's 10 MHz tone lies
within 2.72 dB of its 5 MHz tone at every corner. At ss_cold the LO pulses
are widened, half a unit more C_1 is switched in, and the TIA's 8 um fingers
lower its gate resistance (notes 1.27 to 1.30). R13, R16 and R23 stay open:
the loss per path at ss_cold is 0.42 mS, with every switch open the RF node
keeps under 200 fF and about -6 mS, so the LO phases keep their overlap. R18
is met at ss_cold but not at tt and ff_hot, where the skirt from the input
node is 11.01 and 9.58 dB. Each of these is listed in signoff/pending with
the attempts that were made (design notes, sections 1.21 to 1.30 and 6.5).
