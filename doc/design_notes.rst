.. ==============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==============================================================================

=====================
Spoquad design notes
=====================

Each note gives what failed, its cause and the fix. Figures are from single
benches run with ``signoff sim`` on the schematic or on the extracted core, or
from scratch decks of the same cells, as stated.

1. Filter-modulator
===================

1.1 Charge sharing at the RF node
---------------------------------
The first core gave 27 mV at vi for 90 mV ideal and 8 dB of skirt (scratch
deck, ideal -Gm1 load, tt). The node holds about 1 pF (the -Gm1 gate through
C_c, its Miller C_gd and twelve switch junctions), which carries the previous
path's voltage into the next at every phase. Against a 510 ohm source this is
the loss of finding R2, and it flattens the filter too. A cross-coupled MIM
C_1 from the opposite drain now feeds (A - 1) C_1 of charge into each RF node,
the cross-feedback of the reference paper (Qi et al., ISSCC 2019, paper 10.1).
vi rose to 109 mV and the skirt to 16.8 dB at tt.

1.2 Gain A lost in the TIA
--------------------------
With the 440 um TIA the RF gain A fell to 1.2 to 1.4, because r_0 dropped and
the drain node (about 2 pF with C_F, C_1 and the hv source) lagged by 20
degrees at the carrier. Neutralisation then fell short and the skirt was
10 dB. The TIA was then made 240 um wide (A near 1.5), and later 256 um in
8 um fingers (note 1.30). The headroom rows of the tx bench watch both
devices at every corner.

1.3 Input pole
--------------
An rppd and 8 pF MIM per pin were added for the input pole of finding C1. At
the time the two C_B that sample each pin were taken to load that node by
about 255 ohm, which would put the pole near 70 MHz, and moving to 12 pF
changed the skirt by only 0.3 dB (scratch deck, all corners). That reading was
wrong for the drawn core of note 1.10, with 560 ohm and 16 pF per pin. There
the input node falls by 10.1 dB from 8 to 48 MHz at tt (tx bench, note 1.20),
so the input pole carries more than half of the 18.18 dB skirt.

1.4 Output low at ss_cold
-------------------------
The first corner run gave -6.2 dBm and 14.7 dB at ss_cold (tx bench). The
constant-gm current was 34 % low there, so -Gm1 ran at 5.5 mA and A dropped.
The reference resistor is now rsil, whose +3100 ppm/K offsets the thermal
voltage, which narrowed the current spread from -34/+51 % to -23/+31 %
(startup bench). The replica now takes 15 units, 11.25 mA at tt.

1.5 Slow mode at ss_cold
------------------------
With C_1 at 1.54 pF and C_Z at 9.6 pF the step envelope at ss_cold rose in
two parts, the second one 100 ns long, and the pole fit gave Q 2.9 (step
bench) while the 8 MHz tone was still within 4 dB of tt. The neutralisation
overshot at ss_cold, which took the RF node capacitance below zero and the
positive loop close to unity. C_Z is now 6.3 pF and C_1 1.35 pF, which gave Q
0.51 and a 5-to-10 MHz droop of -2.7 dB at ss_cold in the variant runs.

1.6 Operating point
-------------------
With every LO phase low at time zero, each capacitor plate behind a switch
floated and the operating point converged only through ngspice's transient
fallback. The bench LO phases now rest high and fall in turn, so every switch
is closed at the operating point.

1.7 Skirt at ff_hot
-------------------
The skirt is under 15 dB at ff_hot on the schematic. These changes were
tried, each with the tx bench at 8 and 48 MHz at ff_hot:

.. list-table::
   :header-rows: 1

   * - Change
     - Skirt at ff_hot
   * - TIA 240 um (from 440 um)
     - 14.0 dB
   * - rsil bias, 14 replica units
     - 13.5 dB
   * - input pole 12 pF (from 8 pF)
     - 13.8 dB
   * - C_Z 6.3 pF (from 9.6 pF)
     - 13.5 dB
   * - SW_B 40 um (from 10 um)
     - 12.5 dB
   * - C_1 1.35 pF, 15 replica units (adopted)
     - 13.2 dB

The natural frequency moved from about 8 MHz at ss_cold to 14 MHz at ff_hot,
because T = 4 R_Z C_Z was an absolute R C. With C_R (note 1.9) and the core
of note 1.10 the extracted core gives 18.18, 16.54 and 16.87 dB at tt,
ss_cold and ff_hot (tx bench).

1.8 The fitted pole pair was one shifted pole
---------------------------------------------
A refit of the first cut's step record at tt gave a = 200 ns and T = 0.1 ns,
both at their bounds, and kappa = -0.43 - 0.39j. The response was a single
pole about 7.5 MHz wide whose centre sat 5 MHz above the carrier, and the Q of
0.64 came from that shift alone. The positive path added no second pole, and
the upper-sideband skirt rested on the shift, which is also why the lower
sideband was 4.8 dB weaker. The step bench now prints the fitted response on
both sides of the carrier (fit_balance_db and both fitted skirts), and the tx
bench measures both sidebands.

1.9 C_R needs the own-side tap
------------------------------
R_Z was replaced by a switched C_R that takes the path's charge in its phase
and gives it to C_Z two phases later, which makes T a capacitor ratio. Two
phases later the opposite drain carries the inverted signal, so a tap on the
opposite drain turned the positive path into a negative one for the
differential mode and a positive one for the common mode. The tap now follows
its own drain, which is what the opposite tap gave with R_Z. In the first
scratch run (tt) this took the upper sideband from 2.19 to 3.16 dBm and the
skirt from 15.79 to 16.36 dB, with the lower sideband still at -2.20 dBm.

1.10 Centring the passband
--------------------------
The centre of the passband follows the net RF node capacitance, and so C_1.
In step runs at tt with the C_R core, Im kappa went from +0.58 with C_1 of one
unit (0.35 pF) through -0.07 with three units to -0.81 with four, and the
balance from the lower sideband 1.8 dB stronger to the upper one 5.4 dB
stronger. The real loss of the residual costs gain at the same time, so
centring took the upper-sideband output at tt from 3.16 to -1.56 dBm (tone
runs). The gain was won back with a 400 um -Gm1 at 13 mA (from 300 um at
11.25 mA), with 16 pF input poles, C_F 2.8 pF, C_B 0.95 pF and C_Z 8 pF. With
three units of C_1 (1.1 pF) that scratch design gave -0.32 and -1.55 dBm at
tt, 16.9 dB of skirt and 58.4 mW.

The drawn core adds about 83 fF at each RF node. With three units its step
fit at tt put the lower sideband 1.8 dB above the upper one, with 1.5 dB of
gain and a fitted skirt of 14.8 dB, and the tx records at ss_cold gave -8.1
and -3.6 dBm. Four units (1.45 pF) on the drawn core gave, in step fits, the
upper sideband 2.1 dB stronger at tt and 3.4 dB at ff_hot, 5.5 dB of gain
and fitted skirts of 17.4 and 16.3 dB, so C_1 is four units. Three and a
half would centre tt but needs another divider unit, which was not drawn.

A positive residual of 0.2 pF, the fix first proposed for the slow mode, puts
Im kappa near +0.4 and the sidebands about 2 dB apart, so C_1 is set for the
centre and the slow mode is watched directly (note 1.11).

1.11 Slow mode at ss_cold, again
--------------------------------
On the schematic with a 300 um -Gm1, C_1 of four units (1.38 pF) left a step
at ss_cold that admits no stable fit: the envelope droops from 510 to 424 mV
over 300 ns, and it bounced on the first extracted core. At three and a half
units the fit held (2.3 % error) but the lower sideband was 4.8 dB stronger.
The drain settles more slowly at ss_cold, and part of the neutralising charge
then lands in the next path. On the drawn core, with its larger RF node, four
units fit at ss_cold with Q 0.86, and the lower sideband 9.5 dB stronger in
the fit.

1.12 A does not follow the bias
-------------------------------
A bias trim per process corner was tried against the low A at ss_cold. With 15,
18 and 21 replica units (11.25 to 15.75 mA) the measured A at ss_cold was
1.47, 1.50 and 1.51, because -Gm1 and the TIA device scale together. A varies
with the process and temperature of the devices rather than with their
current, so no bias trim was built.

1.13 Output low at ss_cold (open)
---------------------------------
The weaker sideband sets pout8_dbm, and at ss_cold the upper one misses
-2 dBm. Three attempts are recorded, each a tone run at ss_cold with the
0.35 us records of the time:

.. list-table::
   :header-rows: 1

   * - Core
     - Upper, lower at ss_cold (dBm)
   * - 400 um -Gm1 at 13 mA, three units of C_1, schematic with estimated
       wire loads
     - -4.31, -2.75
   * - the same core drawn and extracted
     - -8.13, -3.61
   * - four units of C_1, drawn and extracted (adopted)
     - -6.16, +1.70

A bias trim for ss_cold was also tried in step fits (note 1.12): 21 replica
units raised the fitted gain by 0.6 dB and A only to 1.51. The lower sideband
is strong at ss_cold, so the loss is the passband's offset there. The offset
follows the drain lag of note 1.16, and the phase lead and the extra C_1 tried
against it (notes 1.17 and 1.18) either cost the gain or moved it further.

1.14 Crossed corners of the core
--------------------------------
The step and c1loop benches were run on the extracted core at the ten
crossings of scripts/crossed.py (``make crossed BENCHES="step c1loop"``). The
table gives the fitted gain, upper skirt and Q, and the residual and
conductance of one RF node with every switch open. Supplies are core/driver.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Fitted skirt (dB)
     - Q
     - Residual (fF)
     - Conductance (mS)
   * - ss, wcs, -20 C, 1.32/1.98 V
     - 12.73
     - 28.2
     - 0.72
     - -233
     - -5.4
   * - ss, wcs, 85 C, 1.08/1.62 V
     - -2.56
     - 13.0
     - 1.17
     - +208
     - -5.7
   * - ff, bcs, 85 C, 1.08/1.62 V
     - -1.84
     - 12.3
     - 0.53
     - +264
     - -2.5
   * - ff, bcs, -20 C, 1.32/1.98 V
     - 6.85
     - 17.0
     - 0.70
     - -134
     - -2.0
   * - ss, bcs, -20 C, 1.08/1.62 V
     - -1.00
     - 12.1
     - 0.55
     - +217
     - -2.1
   * - ff, wcs, 85 C, 1.32/1.98 V
     - no stable fit (5.05 % error)
     - none
     - none
     - -74
     - -6.2
   * - sf, typ, 27 C, 1.20/1.80 V
     - 5.60
     - 18.3
     - 0.58
     - -46
     - -4.2
   * - fs, typ, 27 C, 1.20/1.80 V
     - 5.56
     - 17.2
     - 0.62
     - -21
     - -3.9
   * - ff, bcs, 85 C, 1.08/1.98 V
     - 4.99
     - 16.9
     - 0.68
     - -31
     - -3.3
   * - ss, wcs, -20 C, 1.32/1.62 V
     - 4.18
     - 14.2
     - 0.58
     - +29
     - -4.8

The gain spreads over 15 dB. Where the core supply is low, A falls, the
residual turns well positive and the gain drops below 0 dB with a skirt near
12 dB. Where it is high at ss, the node is over-neutralised and the
regeneration of note 1.16 gives 12.7 dB. With ff transistors, wcs passives,
85 C and the high supplies the step admits no stable fit. The tank sits
150 MHz off the carrier where the passives cross the transistors, because
the tune code follows the process corner.

On the core with the slow-corner bit and the 8 um TIA fingers (note 1.30),
`make crossed BENCHES="step c1loop"` gave Q of 0.51 to 0.70, fit errors
under 1.3 %, tap ratios of 0.859 to 0.942 and fitted skirts of 13.5 to
22.4 dB at the ten crossings, so pole_q, fit_match and tap_ratio hold there.
b/a lies from 0 to 1.50 and the residual from -287 to 421 fF, so pole_pair
misses at all ten and c1_residual at six, as at the locked corners. The
fitted gain is 1.2 to 2.0 dB at the four crossings with the driver rail at
1.62 V (ss at 85 C, ff at 85 C and ss with bcs passives, all with the core
at 1.08 V, and ss at -20 C with the core at 1.32 V), against 5.4 dB at
ss_cold, and 3.7 to 8.5 dB at the other six.

1.15 Non-overlapping LO phases and the C_1 loop
-----------------------------------------------
A skewed LO buffer that leaves adjacent phases apart at 0.35 V (9.6 ps at tt,
24.5 ps at ss_cold) made the step at ss_cold ring, with Q 2.4 on the
extracted core and 52 on the schematic with wire loads, where the same core
with the overlapping buffer gave 0.63. While every switch is open the RF
nodes hold only C_p and C_1, and the cross loop through C_1 and both -Gm1
devices then has a gain of (A C_1 / (C_1 + C_p))^2, which is one exactly when
(A - 1) C_1 = C_p, the condition that centres the passband. The overlapping
buffer was kept, so adjacent phases still cross near 0.55 V. The c1loop
bench later showed that the open state also carries a negative conductance
(note 1.16), so the gap stays closed until the loop has margin there.

1.16 Drain lag turns C_1 into a negative conductance
----------------------------------------------------
The c1loop bench holds every switch open, as a gap between LO phases does,
and measures one RF node at the carrier. On the extracted core the -Gm1
drain lags its RF node by 11.7, 14.2 and 9.9 degrees at tt, ss_cold and
ff_hot, because the drain (about 2 pF behind 1/g_m3 of about 25 ohm) settles
slowly. The current of C_1 then has a real part, -omega C_1 A sin(phi), and
the node shows -4.0, -5.1 and -3.2 mS beside a residual capacitance of -24,
+74 and -58 fF. This negative conductance is larger than the 1.4 mS of the
isolated input, so the RF node regenerates. The gain, the centre of the
passband and their spread over mismatch follow the lag, which is largest at
ss_cold, and the open state that a gap creates is unstable (note 1.15).

1.17 Phase lead at the -Gm1 gates (not adopted)
-----------------------------------------------
The gate resistor and C_c form a high-pass whose phase lead is 1.6 degrees at
10 kohm. Smaller resistors (rppd of 2 by 2 um and 4 by 2 um, about 300 and
150 ohm) raised the lead to 6 to 8 and 11 to 14 degrees and cancelled the
drain lag. Step fits of the schematic core with the 18 grounded wire loads
that the mismatch run then used gave the figures below at tt, ss_cold and
ff_hot.

.. list-table::
   :header-rows: 1

   * - Gate resistor
     - Fitted balance (dB)
     - Fitted gain (dB)
     - Natural frequency (MHz)
   * - 10 kohm (kept)
     - 5.5, -11.2, 7.5
     - 7.8, 5.3, 6.2
     - 6.9, 9.5, 10.2
   * - about 300 ohm
     - 3.7, 2.0, 2.4
     - -1.2, 0.3, -1.5
     - 13.3, 10.3, 19.0
   * - about 150 ohm
     - 1.7, 2.5, 0.9
     - -5.6, -5.9, -5.9
     - 23.6, 13.5, 40.6

With the lag cancelled the fitted balance stays within 3.7 dB (300 ohm) and
2.5 dB (150 ohm) at every corner, against a spread of 18.7 dB at 10 kohm. But
the regeneration goes and takes 6 to 13 dB of gain with it, and
the pole pair moves up to 19 and 41 MHz at ff_hot. The core already draws
59.6 mW of the 60 mW allowed, so the gain cannot be bought back with
current, and the gate resistors stay at 10 kohm.

1.18 More C_1 at ss_cold (not adopted then)
-------------------------------------------
A C_1 trim keyed by the process corner, as the tank code is, was tried on the
schematic with the extracted wiring of the drawn core. At ss_cold, a quarter
of a unit more (91 fF per side) took the fitted balance from -10.8 to
-12.1 dB with Q 1.09, and half a unit more gave a step that admits no stable
fit (9.4 % error). Extra C_1 adds to the negative conductance of note 1.16
as well as to the neutralisation. A quarter of a unit less gave -9.0 dB
and Q 0.81 at ss_cold but cost 1.2 dB of gain at tt. No trim was built
then. On the redesigned core, with the wider LO pulses at ss, half a unit
switched in at ss was drawn (note 1.29).

1.19 Mismatch run with the drawn core's wiring
----------------------------------------------
The mismatch run now puts every wiring capacitor of the extraction (590 of
them, 2.8 pF) on the core's schematic, in place of 18 grounded loads copied
by hand. With every switch open this schematic gives residuals of -80, +48
and -136 fF against -24, +74 and -58 fF on the extracted core, so it sits a
little nearer the slow mode. At ss_cold its nominal has Q 1.00, 4.88 dB of
gain and -3.74 dB of droop, and 15 of 20 samples keep (0.75). Every sample
fits. Four fall more than 1.5 dB below the nominal gain (2.0 to 3.3 dB) and
one droops by 4.19 dB, because the regeneration of note 1.16 spreads the
gain with a sigma of 0.96 dB.

Sample 20, the lowest at 2.0 dB, was run again with parts of its mismatch
switched off (the kit's mm_ok = 0 on the other devices). With only the lv
devices mismatched its gain is 3.65 dB, with only the hv devices 4.51 dB and
with only the passives 4.87 dB. Among the lv devices the reference of
spq_bias alone takes the gain to 4.28 dB, the LO buffers alone to 5.19 dB,
and the core's own switches and -Gm1 pair move it by under 0.03 dB. The
parts add to less than the whole, because the regeneration amplifies every
shift of the bias and of the drain lag together.

Two changes of the core were run through the whole mismatch run at ss_cold,
each on the schematic with the drawn core's wiring.

.. list-table::
   :header-rows: 1

   * - Core
     - Kept of 20
     - Nominal gain, Q
     - Gain sigma
   * - as drawn
     - 15 (0.75)
     - 4.88 dB, 1.00
     - 0.96 dB
   * - C_1 a quarter unit smaller (note 1.18)
     - 17 (0.85)
     - 3.96 dB, 0.81
     - 0.84 dB
   * - gate resistors of about 300 ohm (note 1.17)
     - 20 (1.00)
     - -0.44 dB, 0.52
     - 0.37 dB

Only the core without regeneration holds the gain within 1.5 dB, and it
gives up 5.3 dB of gain at ss_cold, which would take every corner below
-2 dBm. Neither change was adopted.

1.20 Line-up of the drawn core
------------------------------
The tx bench now reads every stage of the 8 MHz records: the input node
after R_in (fin), the RF node (vi), the -Gm1 gate and drain and rfout. From
them it gives the net loss per path, f_LO C_B (v_in - v_path) / v_path, where
v_path is the RF node's amplitude over 0.9003 (the fundamental of a four-path
staircase), and the skirt from the input node to rfout, which is the pole
pair's own share. The drawn core of note 1.10, before the redesign, gave the
figures below in ``signoff sim signoff/spoquad.toml tx`` runs at each corner
(extracted core, 0.225 us records).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - input node, upper and lower 8 MHz (mV)
     - 77.2, 64.4
     - 47.3, 95.2
     - 88.6, 67.9
   * - RF node, upper and lower 8 MHz (mV)
     - 75.3, 56.9
     - 38.5, 96.5
     - 83.2, 59.0
   * - gate over RF node, A from gate to drain
     - 0.761, 2.13
     - 0.793, 1.91
     - 0.727, 2.37
   * - rfout, upper 8 MHz (mV)
     - 339.8
     - 156.7
     - 388.3
   * - net loss per path, upper and lower (mS)
     - -0.105, +0.026
     - +0.146, -0.152
     - -0.057, +0.049
   * - skirt, and its part from the input node (dB)
     - 18.18, 8.08
     - 16.54, 10.28
     - 16.87, 6.66
   * - core and driver rails (mW)
     - 7.66, 52.10
     - 5.78, 31.72
     - 9.81, 79.11

The loss per path changes sign between the sidebands at every corner, so the
RF node regenerates the stronger sideband (note 1.16). The pole pair gives 6.7
to 10.3 dB of skirt, and the input pole and its source the rest. The step
fits of the same core give b/a of 0.358, 0 and 0.303 and T of 7.0, 0.11 and
11.3 ns at tt, ss_cold and ff_hot, so at ss_cold the fit finds no positive
path at all. The path_loss, core_skirt and pole_pair rows hold these figures
at every corner.

1.21 The core from ratios
-------------------------
The core was redesigned so that the pole pair carries the skirt and the RF
node does not regenerate. Each change below was first run as a variant of the
schematic with the wiring of the previous drawn core added (as the mismatch
bench builds it), in tx and step runs at tt and ss_cold and then at ff_hot,
and the result was drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - Reason
   * - R_in, C_in per pin
     - 560 ohm, 16 pF MIM
     - 100 ohm, 49 pF lv PMOS
     - R_in counts twice in Z_S and dropped the tone before the sampler
   * - C_B, SW_B
     - 0.95 pF, 10 um
     - 1.9 pF, 20 um
     - Z_S from 1947 to 664 ohm
   * - C_F, SW_LB
     - 2.8 pF, 20 um
     - 6.7 pF, 60 um
     - a = Z_S C_a fell with Z_S, and a sets the 48 MHz skirt
   * - C_Z, C_R, SW_Z and SW_R
     - 8 pF, 0.36 pF, 5 um
     - 16 pF, 0.62 pF, 10 um
     - b grown with a, T = 18 ns
   * - C_c
     - 3 pF
     - 6 pF
     - gate at 0.87 of the RF node, so A A_Z - 1 rose by about 45 %
   * - A_Z divider
     - 28 units over 1
     - 28 units over two switched trim units
     - A A_Z held over the process corners
   * - bias
     - 13 mirror units
     - 12, and 15 at ss by the bias trim
     - power at tt, and the drain lag at ss

The trims are set once per process corner from the tune table, as the tank
code is. The A_Z tap code is 1 at tt, 0 at ss and 3 at ff, and the bias bit
is set at ss only. C_1 stays at four units.

The first drawing had C_1 of 3.5 units and 14 divider units, sized on the
schematic with the old wiring, where it gave +0.27 and -0.04 dBm at tt with
0.12 and 0.31 mS of loss. Extracted, the larger core added RF node
capacitance: the loss rose to 0.45 and 0.63 mS, the tt sidebands fell to
-1.83 and -0.42 dBm, and the tap read 0.816 and 0.752 at tt and ff_hot, under
the 0.85 of the tap_ratio row, because 14 units left the tap too low before
the trim. The drawn core now has four units of C_1 and 28 divider units. In
``signoff sim signoff/spoquad.toml tx step`` runs of the extracted core it
gives the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - upper, lower 8 MHz (dBm)
     - -0.80, +0.39
     - -4.52, +0.33
     - +0.64, +0.73
   * - skirt, and its part from the input node (dB)
     - 17.59, 11.04
     - 18.05, 12.31
     - 16.85, 9.74
   * - net loss per path, upper and lower (mS)
     - 0.19, 0.14
     - 1.52, 0.16
     - 0.08, 0.15
   * - input node, RF node (mV)
     - 74.5, 62.8
     - 70.6, 40.9
     - 80.9, 70.9
   * - gate over RF node, A gate to drain
     - 0.870, 1.93
     - 0.886, 1.87
     - 0.849, 2.13
   * - A_Z tap ratio
     - 0.897
     - 0.942
     - 0.855
   * - both rails (mW)
     - 57.66
     - 41.52
     - 85.70

The loss per path is positive on both sidebands at every corner, and the
sidebands lie within 1.2 dB at tt and ff_hot, against 2.35 and 2.91 dB
before. A A_Z, read as gate to drain times the tap, is 1.74, 1.76 and 1.82
at tt, ss_cold and ff_hot. At ss_cold the passband still sits below the
carrier and the upper sideband misses -2 dBm (note 1.25).

1.22 Source impedance
---------------------
Each pin feeds two C_B, so Z_S = 2 (R_s + R_in) + 1/(f_LO C_B). Variants of
the source were run on the schematic with the old wiring, each from the
landed core with R_in cut to about 100 ohm and C_in raised to 48 pF (the
base). The table gives tx figures (upper and lower 8 MHz in dBm, skirt and
its part from the input node in dB, net loss per path upper and lower in mS).

.. list-table::
   :header-rows: 1

   * - Variant
     - Z_S (ohm)
     - Corner
     - Upper, lower
     - Skirt, core
     - Loss
   * - base, C_1 4 units
     - 1027
     - tt
     - +2.55, +1.02
     - 15.9, 8.04
     - -0.148, -0.002
   * - base
     - 1027
     - ss_cold
     - -2.39, +2.33
     - 16.7, 9.87
     - +0.228, -0.230
   * - C_B 1.9 pF, SW_B 20 um, C_in 60 pF, C_1 4 units
     - 664
     - tt
     - +2.14, +0.74
     - 14.5, 4.77
     - -0.238, -0.015
   * - the same with C_1 3 units
     - 664
     - ss_cold
     - -3.22, -1.12
     - 15.3, 6.88
     - +0.690, +0.373
   * - the same with C_1 3.5 units
     - 664
     - ss_cold
     - -2.07, +0.42
     - 16.0, 7.66
     - +0.211, -0.074

A stiffer source raised the gain once C_1 stopped regenerating, by 0.3 to
1.2 dB, and narrowed the ss_cold balance by 1.3 to 1.7 dB. R_in of 20 or
50 ohm bought less Z_S than C_B did and took the input pole with it, C_B of
2.4 pF gained only 0.2 dB over 1.9 pF for 10 um more gate per phase, and a
30 um SW_1 lost 0.3 dB at ss_cold, because it adds junction to the RF node.
Because a = Z_S C_a, the stiffer source cut the core skirt to 4.6 dB at tt,
so C_F had to grow with it (note 1.23).

1.23 Pole pair and the tap trim
-------------------------------
With the stiffer source the 48 MHz skirt follows a, that is C_F. Growing C_Z
or C_R with C_F at 2.8 pF left the core skirt near 8 dB, and C_F of 5.6 to
6.5 pF with C_c at 3 pF drooped by 2.9 to 3.2 dB at tt, because A A_Z - 1 was
only about 0.37 after the trim. C_c of 6 pF puts the gate at 0.87 of the RF
node and raises A A_Z - 1 by about 45 %, but with C_1 at 4 units the node
then regenerated at tt. C_1 of 3 units with C_F 5.6 pF, C_Z 24 pF and C_R
1.6 pF gave 12.2 to 13.4 dB of core skirt at the three corners, but its MIM
(477 pF) is far over what the kit allows (note 1.26), and at ss_cold its
upper sideband was -5.45 dBm with 1.2 mS of loss.

A switched unit on the lower side of the 28-unit divider adds about 0.9 pF
to the drain and took the drain lag from 10 to 17.5 degrees, so the trim
units are 0.5 pF each and switched to vss by 36 um devices. The tap code is
1 at tt, 0 at ss and 3 at ff, which holds A A_Z (gate to drain times the
tap) within 2 % over the locked corners.

The step fit splits the skirt between the input pole and the pole pair
poorly once the input pole is near 8 ns, because tau_in trades against a and
b/a. The tx figure core_skirt_db, read from the input node, is the one the
core_skirt row takes.

1.24 RF node, C_N and C_X (not adopted)
---------------------------------------
With every switch open (c1loop bench) the RF node keeps a negative
conductance for any C_1 above about 0.75 unit, which would cost about 5 dB of
gain, and a residual of 200 fF or more needs C_1 of 2.75 units or less. Two
switched capacitors were tried on the schematic with the old wiring.

A ratio-defined negative conductance C_N (half a unit per path, charged from
the own A_Z tap in the path's phase and returned to the RF node two phases
later) recovered little loss in tx and moved the balance by about -0.9 dB per
unit, because it samples the lagging tap. On the common mode it damps. A
second capacitor C_X, taken from the own tap in phase k and returned in phase
k + 1, cancels the carry-over of the residual node capacitance and moved the
balance by about +2.8 dB per unit, but it added about 0.48 mS of loss per
unit, and with C_1 at 3 units the upper sideband fell to -4.8 dBm at ss_cold.
Neither was built.

1.25 Output at ss_cold
----------------------
At ss_cold the weaker sideband misses -2 dBm because the net loss per path
is near 1 mS there, against 0.1 to 0.3 mS at tt. The hv TIA device is slow at
ss and -20 C, so the drain lag is largest there, and A is lowest, so C_1
neutralises least. The attempts below were made, each in tx runs at ss_cold
on the schematic with the old wiring.

.. list-table::
   :header-rows: 1

   * - Change at ss only
     - Upper, lower (dBm)
     - Loss (mS)
   * - none (C_1 3 units, C_F 5 pF)
     - -3.09, -1.22
     - 0.98, 0.65
   * - 25 % more -Gm1 bias (adopted as the bias trim)
     - -1.76, -0.89
     - 0.83, 0.76
   * - bias trim with C_F 6.7 pF, C_Z 16 pF and C_1 3 units
     - -3.97, -2.21
     - 1.66, 1.18
   * - the same with C_1 3.5 units
     - -2.82, -1.90
     - 1.02, 0.93
   * - the same with half a unit more C_1, switched at ss
     - -2.42, -1.15
     - 0.70, 0.54
   * - a full unit more C_1 at ss, C_F 5 pF
     - step fit regenerates, balance -6.2 dB
     -

The extra C_1 and the bias help, but the loss stays above 0.5 mS and the
upper sideband below -2 dBm. More bias at ss takes -Gm1 out
of saturation (gm1_room_v -0.002 V at 25 % with C_F 5 pF). The drawn core
was then given four units of C_1 at every corner, sized on the extracted
netlist (note 1.21).

The mismatch run of the drawn core (schematic with its extracted wiring, 20
samples at ss_cold) keeps 2 of 20. Its nominal has 6.02 dB of fitted gain,
Q 0.66 and -4.16 dB of droop. The samples' gain spreads only from 5.65 to
6.14 dB (sigma 0.13 dB, against 0.96 dB on the previous core, whose RF node
regenerated), so every sample stays within 1.5 dB of the nominal, but their
droop runs from 3.93 to 4.48 dB and 18 of them exceed the 4 dB limit. The
droop follows the passband's offset below the carrier at ss_cold.

The LO pulses widened at ss and half a unit more C_1 there (notes 1.27 to
1.29) later took the weaker sideband to -2.32 dBm and the balance to
-1.31 dB on the extracted core, and the mismatch run then kept all 20
samples (nominal droop 3.16 dB, samples 2.94 to 3.49 dB, fitted gain 4.87 to
5.82 dB against 5.45 dB). The weaker sideband still missed -2 dBm there
until the TIA's fingers were narrowed (note 1.30), which gave -1.82 dBm.

1.26 MIM per chip
-----------------
The kit's DRC deck recommends at most 174800 um2 of MIM per chip (MIM.gR),
about 262 pF, and signoff's drc check fails a layout above it. The plan's
budget of 500 pF therefore cannot be drawn. A first drawing with 48 pF of MIM
input capacitor per pin held 213000 um2 and failed. The input capacitors are
now inverted lv PMOS gates (12.2 fF/um2, measured in an ngspice AC run of a
10 by 10 um device at 0.15 V on the gate and 1.2 V on the well), which leaves
the MIM to the filter: 160200 um2 in the drawn core.

1.27 The LO overlap at ss_cold
------------------------------
The tx runs below were made at ss_cold on the extracted core of 6db737b,
with one change each, to find what sets the passband centre there (the
weaker sideband was -4.52 dBm, the balance -4.85 dB).

.. list-table::
   :header-rows: 1

   * - Change at ss_cold
     - Upper, lower (dBm)
     - Loss per path (mS)
   * - none
     - -4.52, +0.33
     - 1.52, 0.16
   * - tap code 1 (one more 0.5 pF unit on the tap's lower side)
     - -5.94, +1.55
     - 2.07, -0.13
   * - 2.5 pF more from the drain to the tap (tap 0.953)
     - -4.55, +0.39
     - 1.53, 0.15
   * - 5 pF more from the drain to the tap (tap 0.960)
     - -4.57, +0.43
     - 1.54, 0.14
   * - half a unit more C_1
     - -4.11, +1.63
     - 1.19, -0.27
   * - every LO phase 10 ps longer at the source
     - -3.47, -0.65
     - 1.00, 0.40
   * - 20 ps longer
     - -2.85, -1.02
     - 0.73, 0.48
   * - 30 ps longer
     - -2.25, -1.42
     - 0.53, 0.56
   * - 40 ps longer
     - -2.34, -2.31
     - 0.61, 0.83

The tap's ratio moves the centre little, but a switched unit on its lower
side moves it by 2.6 dB (note 1.28). The LO pulse width moves it most: at
ss the switch thresholds are higher and vdd is 1.08 V. In the lobuf bench
at 0.65 V, about one threshold above the 0.15 V baseband level, adjacent
phases part by 28.1 ps at ss_cold and 9.1 ps at tt, although they overlap
at 0.35 V (lo_gap). While they part, the residual charge of the RF node
passes into the next path, which turns the passband towards the lower
sideband. The same 20 ps at tt cost 0.6 and
1.7 dB on the upper and lower sideband (-1.44 and -1.29 dBm), so the width
is changed at ss only.

The LO buffer now has a slow-corner input, the tune table's trim2, which is
1 at ss only. It opens a series PMOS in the pull-up of stage 3, and the
weaker pull-up delays the falling edge. Weakening the input stage instead
(7 to 3.5 um) widened the pulse by 63 ps, too steep to set. In the lobuf
bench on the extracted core the buffer gives 185.7, 229.7 and 183.7 ps at
0.35 V at tt, ss_cold and ff_hot, against 185.8, 179.8 and 183.9 ps before,
and at 0.65 V adjacent phases now overlap by 14.4 ps at ss_cold (tt still
parts by 9.6 ps).
A stage 3 of 13 um alone (about 80 ps wider) let the output collapse to
-4.95 and -5.12 dBm at ss_cold.

1.28 The tap's phase and the tap trim
-------------------------------------
The tap trim unit is switched to vss through its switch, so it loads the tap
with a lossy capacitance, and it moved the centre of the passband by 2.6 dB
at ss_cold (note 1.27) where a larger divider that raised the tap by as much
moved it by 0.1 dB. At tt the 0.5 pF unit (tap code 1) left the balance at
-1.19 dB, and code 0 gave -0.10 dB with +0.18 and +0.28 dBm but a loss of
0.033 mS on the upper sideband, below the 0.05 mS of path_loss. A 0.25 pF
unit, added to the extracted netlist with a switch of half the width, gave
-0.35 and +0.34 dBm, balance -0.69 dB and 0.12 and 0.17 mS. The trim units
are now 0.25 pF (bit 0, on at tt and ff) and 0.75 pF (bit 1, on at ff), with
switches of 18 and 54 um, so ff keeps its 1 pF and tt takes the small unit.

1.29 C_1 trim and the -Gm1 headroom at ss_cold
----------------------------------------------
With the wider LO the weaker sideband at ss_cold was still short of -2 dBm.
More C_1 at ss raises both sidebands, and more -Gm1 current raises them
further, but both take the -Gm1 device towards triode at the signal trough,
whose margin at ss_cold is only a few millivolts (gm1_headroom). Runs at
ss_cold on the extracted core of 6db737b with the slow-corner LO buffer
(stage 3 of 17 um at ss) and the change added to the netlist:

.. list-table::
   :header-rows: 1

   * - C_1 at ss, bias trim
     - Upper, lower (dBm)
     - gm1_room_v (V)
   * - none, 3 units
     - -2.61, -1.73
     - 0.011
   * - half a unit, no switch, 3 units
     - -1.73, -1.47
     - -0.003
   * - half a unit, no switch, 2 units
     - -2.17, -1.49
     - 0.013
   * - half a unit, no switch, no bias trim
     - -3.55, -1.60
     - 0.058
   * - a quarter unit, no switch, 3 units
     - -2.16, -1.59
     - 0.004
   * - three quarters, no switch, 2 units
     - -1.80, -1.36
     - 0.007
   * - half a unit behind a 10 um switch, 3 units
     - -2.18, -1.20
     - 0.004
   * - half a unit behind a 20 um switch, 3 units
     - -2.36, -1.13
     - 0.007
   * - three quarters behind a 20 um switch, 3 units
     - -2.15, -0.80
     - 0.003
   * - three quarters behind a 20 um switch, 2 units
     - -2.63, -0.78
     - 0.020

The switch costs 0.4 to 0.8 dB against an ideal trim, through its junction
capacitance on the RF node and on the trim's own plate, and a wider switch
costs more. Half a unit behind a 10 um switch, switched by trim2 with the
three bias trim units, was drawn (XC1TP, XC1TN, XS1TP, XS1TN). Every
setting that reached -2 dBm left gm1_headroom below zero, so pout_8m at
ss_cold stays open. In the sign-off run of the drawn core with the
slow-corner bit, ss_cold gives -2.32 and -1.01 dBm, a balance of -1.31 dB,
0.46 and 0.37 mS of loss and 6.5 mV of -Gm1 headroom, and tt -0.47 and
+0.35 dBm with the 0.25 pF tap unit. Note 1.30 gives what closed it.

1.30 The TIA's fingers and the output at ss_cold
------------------------------------------------
The runs below are tx records at ss_cold on the extracted core of d7b219a,
each with one change added to the netlist. The first groups change the core
and did not reach -2 dBm with -Gm1 in saturation.

.. list-table::
   :header-rows: 1

   * - Change at ss_cold
     - Upper, lower (dBm)
     - Loss, upper and lower (mS)
     - gm1_room_v (V)
   * - none
     - -2.32, -1.01
     - 0.46, 0.37
     - 0.006
   * - C_1 trim switch on the drain side, 10 um
     - -2.55, -0.76
     - 0.53, 0.31
     - 0.010
   * - the same, 20 um
     - -2.26, -0.93
     - 0.43, 0.32
     - 0.005
   * - the same, three quarters of a unit
     - -2.26, -0.47
     - 0.35, 0.16
     - 0.005
   * - the same with two bias trim units
     - -2.78, -0.44
     - 0.45, 0.12
     - 0.023
   * - 0.5 pF from the drain to the tap behind a 36 um switch
     - -2.57, -0.86
     - 0.52, 0.32
     - 0.010
   * - 0.25 pF behind an 18 um switch
     - -2.45, -0.93
     - 0.49, 0.34
     - 0.008
   * - 100 um more -Gm1, no bias trim
     - -2.87, -0.53
     - 0.84, 0.44
     - 0.021
   * - 100 um more -Gm1 with the bias trim
     - -1.82, -0.57
     - 0.73, 0.59
     - -0.032
   * - TIA 300 um in 10 um fingers, one instance
     - -1.95, -1.68
     - 0.74, 0.90
     - 0.057
   * - TIA 240 um and a second instance of 60 um in 10 um fingers
     - -3.14, -0.88
     - 1.09, 0.66
     - 0.074
   * - TIA 240 um as two instances of 120 um
     - -3.78, +0.07
     - 0.89, 0.13
     - 0.029
   * - 40 fF more on each drain
     - -2.43, -0.93
     - 0.49, 0.34
     - 0.008
   * - TIA 240 um in 7.5 um fingers (ng 32)
     - -1.91, -1.19
     - 0.32, 0.38
     - 0.004
   * - TIA 256 um in 8 um fingers (ng 32)
     - -1.82, -1.31
     - 0.42, 0.53
     - 0.019

A wider TIA at ss alone, as a second instance whose gate a latch from the
slow-corner bit drives, gave -3.14 dBm, the same as with its gate on vdd18,
although one instance of the same total width gave -1.95 dBm. The same
240 um drawn as two instances gave -3.78 dBm. The kit's hv model gives each
instance a gate resistance from its finger width and count, and at ss_cold
the common gate's lag at RF sets the drain lag and so the passband centre,
while 40 fF more on the drain moved the output by 0.1 dB. Narrower fingers
in one instance leave the size of A at ss_cold near 1.8 (1.79 with 10 um
fingers, 1.80 with 8 um) but move the passband towards the carrier. The
fingers set the loss at every corner, so the choice was made at all three.

.. list-table::
   :header-rows: 1

   * - TIA
     - Upper, lower at tt (dBm)
     - Loss at tt (mS)
     - Upper, lower at ff_hot (dBm)
     - Loss at ff_hot (mS)
   * - 240 um, 10 um fingers
     - -0.47, +0.35
     - 0.14, 0.17
     - +0.54, +0.71
     - 0.10, 0.15
   * - 240 um, 8 um fingers
     - -0.23, +0.29
     - 0.08, 0.16
     - +0.69, +0.67
     - 0.06, 0.15
   * - 240 um, 7.5 um fingers
     - -0.16, +0.28
     - 0.06, 0.16
     - +0.74, +0.66
     - 0.048, 0.14
   * - 240 um, 6.7 um fingers
     - +0.00, +0.24
     - 0.016, 0.16
     - +0.84, +0.63
     - 0.023, 0.14
   * - 256 um, 8 um fingers
     - -0.28, +0.14
     - 0.18, 0.28
     - +0.65, +0.62
     - 0.15, 0.23

Narrower fingers take the loss at tt and ff_hot below the 0.05 mS of
path_loss, and the wider device raises it again, so the TIA is 256 um in 32
fingers of 8 um (ss_cold 240 um in 8 um fingers gave -2.01 dBm). The tt runs
of the table used tune code 18, and the tune table now gives 17 there. The
corner-switched TIA was not kept. In the sign-off run of the core with the
8 um fingers the c1loop bench put the drain lag at 16.1, 15.6 and 18.2
degrees at tt, ss_cold and ff_hot, against 17.5, 16.8 and 19.3 degrees with
10 um fingers, and the mismatch run kept all 20 samples (nominal droop
3.06 dB).

2. Benches and measurement
==========================

2.1 CPU time of a record
------------------------
A 0.4 us record of the whole modulator took 6.5 CPU-minutes at reltol 1e-4.
The tx and step decks now set reltol 1e-3 and trtol 20, which took it to
2.5 minutes and moved the 8 MHz output by under 0.03 dB. The looser setting
stopped the startup bench with 'timestep too small' on vbn, so the rest keep
reltol 1e-4.

2.2 Pole fit stopped early
--------------------------
The first step run returned no fit although its error was 1.2 %. The
least-squares search hit its limit of 200 evaluations, because the fitted
T sat at its bound and the problem was flat there. The limit is now 2000,
and a fit takes about 2 s.

2.3 Fit failures found while writing the fit
--------------------------------------------
Unstable trial parameters overflowed the residual, so residuals are clipped
inside the fit. The fit drifted to kappa near -1, a pole at s = 0, so Re
kappa is held above -0.5. Coincident poles gave infinite residues, so poles
closer than 1e-5 of the largest are moved apart.

2.4 CPU time of the transmit records
------------------------------------
The three 0.35 us records of the extracted core took 88 CPU-minutes over
the three corners, and CI took 194 to 223 CPU-minutes in all. The records now
end at 225 ns, so the window is one 8 MHz period after 100 ns of settling.
Read from the same 0.35 us records at tt and ss_cold, the 125 ns window moved
the upper and lower 8 MHz outputs by 0.02 to 0.06 dB, the skirt by 0.04 dB and
the image at ss_cold by 0.1 dB against the 250 ns window. The image at tt
rose from 46.5 to 50.9 dB below the wanted tone, because what is left of the
start-up transient weighs more in a shorter window. A step of 20 ps in place
of 10 ps saved only 8 % of a step run and moved the fitted skirt by 1 dB, so
the step stays at 10 ps. With the shorter records, and the two sign-off
configurations run at once, .ci/run took 28.1 minutes and 179.8 CPU-minutes
on a clean clone.

2.5 Merged fingers of the extracted core
----------------------------------------
The extracted core lists each finger of a multi-finger device as a device of
its own, 205 transistors in all. The command benches (tx, step, model and the
core's own step in signoff/fmod.toml) now simulate one device of
multiplicity m for each set of fingers with the same model, size and four
nets, drain and source in either order, with the fingers' mean junction areas
and perimeters. That leaves 50 transistors and the same circuit. A step run
at tt took 2.0 in place of 4.1 CPU-minutes and gave the same fit to five
digits (Q 0.60403 against 0.60404, fitted gain 5.52105 against 5.52104 dB),
and the tx bench at tt printed every figure as before to four digits. The
mismatch run keeps the schematic core, where fingers are one device already,
because copies made with m share one mismatch draw.

2.6 Where a record's time goes
------------------------------
A step run makes 20000 time points in 150 ns, none of them rejected, with
3.4 Newton iterations each, and 85 % of its time goes to loading the devices.
The count is set by the LO sources and the 10 ps step alone. A pulse source
sets a breakpoint at each corner of its edges, eight a period for the four
phases, and ngspice cuts its step to a tenth after each one, where a uniform
10 ps step would need 15000 points.

2.7 KLU
-------
The step, tx and model tone decks now set ``klu``. A step run at tt took 141
and 148 s in place of 159 s, and the mismatch nominal at ss_cold 134 in place
of 150 s, each with every figure unchanged to four digits. It is set in
these decks and not in the configuration's options, because KLU breaks
``.noise``.

2.8 LO phases of the step without breakpoints
---------------------------------------------
The step deck drives the LO phases from behavioural sources of the same
trapezoid (benches/lo_smooth.inc), which set no breakpoints. A step run then
makes 15014 time points and took 126 s at tt in place of 159 s, and the
mismatch nominal at ss_cold 114 s in place of 150 s. The 30 ps edges are no
longer resolved at their corners. The table lists how far the fitted
figures moved from those of the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Run
     - Q
     - Gain (dB)
     - Droop (dB)
   * - step, tt
     - +0.0006
     - -0.025
     - 0.000
   * - step, ss_cold
     - -0.006
     - +0.034
     - +0.018
   * - step, ff_hot
     - +0.0006
     - -0.012
     - +0.012
   * - mismatch nominal, ss_cold
     - -0.011
     - +0.037
     - +0.053
   * - mismatch sample 1, ss_cold
     - -0.008
     - +0.029
     - +0.024

The fitted skirts moved by up to 0.27 dB (ss_cold), and b/a at ff_hot went
from 1.19 to 1.32. The tx records keep the pulse sources. With the
behavioural sources the upper 8 MHz output moved by -0.04 dB at tt, but at
ss_cold the upper and lower outputs moved by +0.10 and -0.15 dB and the
balance by 0.25 dB. The model's tone records and the test mode keep the
pulse sources too. The model bench fits its step with the behavioural sources
and compares the model with tone records from the pulse sources. At tt its
err8 went from -1.048 to -1.088 dB and flat stayed at -2.63 dB, but the
fitted parameters that trade against each other moved further: g from 2.41
to 2.08, b from 1.34 to 0.96 ns, Re kappa from 0.175 to 0.017 and c3 from
4.15 to 3.13.

2.9 The 48 MHz record
---------------------
Products of the 48 MHz tone lie whole multiples of 48 MHz apart, so its
record needs three periods of the tone and not one of 8 MHz. It now ends at
162.5 ns, with its window from 100 to 162.5 ns. Read from the 225 ns records
of the clean-clone run, the shorter window moved the 48 MHz output and the
skirt by 0.001, 0.023 and 0.006 dB at tt, ss_cold and ff_hot, and the core
skirt by at most 0.025 dB. Two periods moved them by up to 0.069 dB. With
KLU as well, the tx bench at tt took 10.4 in place of 11.9 CPU-minutes and
printed every figure as before to four digits, but for the core skirt
(11.03 against 11.04 dB). The 8 MHz windows stay where they are: starting
them 25 ns earlier moved the upper output at ss_cold by 0.09 dB and the
image by 5 dB.

2.10 Step record length
-----------------------
The fitted figures follow the length of the record after the step. Cut from
the 150 ns records of the clean-clone run, 130 ns moved the fitted gain of
the mismatch samples by up to 0.18 dB and their droop by up to 0.40 dB, and
the step at tt by 0.04 and 0.17 dB. The records stay at 150 ns. A step at 10
ns in place of 20 ns, with the same 130 ns after it, moved the fitted gain by
-0.034 dB at tt and -0.025 dB at ss_cold (droop -0.040 and -0.028 dB, Q under
0.001), in 6.7 % fewer time points. Together with the sources of section 2.8
it moved the gain at tt by -0.057 dB, so the step stayed at 20 ns then.

The step deck runs in every step, model, mismatch and fault run, about 55
records a sign-off, so the 6.7 % was later taken: the step now comes at
10 ns in a 140 ns record. Against the clean-clone run of d7b219a, the step
bench at tt gave Q 0.5210 (0.5203), gain 5.505 dB (5.513), droop -2.949 dB
(-2.923) and b/a 1.50 (1.50), and at ss_cold Q 0.5627 (0.5634), gain
5.368 dB (5.389), droop -3.096 dB (-3.093) and b/a 0.819 (0.829).

2.11 Nominal and sample at once (not kept)
------------------------------------------
The mismatch bench ran each sample's own nominal beside the sample, as two
ngspice runs at once, and CI ran pytest beside the sign-off runs (make -j2
test). One sample at ss_cold then ended 1.8 minutes after it began, where
its two runs in turn take 3.8 minutes. In the clean-clone CI run of 9f23dac
the flow bench failed: make -j2 handed its jobserver down through signoff to
the OpenROAD flow's own make, which then ran its steps at once and stopped
on a missing floorplan file. The same bench with MAKEFLAGS=-j2 failed the
same way on its own. The flow runner now clears the caller's make flags, and
with MAKEFLAGS=-j2 the bench passed. That CI run took 231.9 CPU-minutes,
against 192.8 for make signoff alone on the same core shortly before, and
its tx runs took 21 minutes each where they had taken 14. Since
sign-off already runs one bench per core, the nominal and the sample now run
in turn again and CI runs pytest before the sign-off runs.

2.12 Model tone records side by side
------------------------------------
The model bench ran its two 8 MHz records in turn in one ngspice run, beside
the step, and that run set the bench's wall time (about 9.5 minutes a
corner), and that of the planted Q-pair swap, which reruns it at every
corner. Each sideband is now a run of its own, so the three runs go side by
side. At tt on the extracted core the bench then took about 5 minutes and
gave every figure as before (err8 -1.128 dB, flat -2.659 dB).

2.13 LO buffer step
-------------------
The lobuf bench ran its 4.2 ns record at a 0.5 ps step and took 2.6
CPU-minutes at tt. It now runs at 1 ps. The table lists the CPU time and the
largest move of any figure, from the run.sp of ``signoff sim`` rerun by hand
at each corner with both steps side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU at 0.5 ps (s)
     - CPU at 1 ps (s)
     - lo_gap_ps
     - Largest edge move (ps)
     - lo_power_mw
   * - tt
     - 159
     - 76
     - -14.623 to -14.626
     - +0.017 (fall)
     - +0.003 %
   * - ss_cold
     - 120
     - 65
     - -60.715 to -60.717
     - +0.014 (fall)
     - +0.001 %
   * - ff_hot
     - 146
     - 84
     - -12.365 to -12.377
     - +0.028 (fall)
     - +0.016 %

The widths moved by at most 0.014 ps. A shorter record was not taken,
because the last 10 % fall of phase 4 comes at 3.75 ns at ss_cold, and an
end at 4.0 ns would save 5 % of the run.

2.14 Test mode record (not changed)
-----------------------------------
The testmode bench took 5.1 CPU-minutes at tt (42684 time points). With
``klu`` it gave every figure as before to six digits in 315 against 322 CPU-s
(the two runs side by side), which is within the spread of repeated runs, so
KLU is not set. The settle count fixes sel_ns and done_ns, and the record
ends 6 ns after done, so a shorter record would save under 1 %. A 20 ps step
moved the model's 8 MHz tone by 0.09 dB (section 2.16) and the LO sources of
section 2.8 moved the tx tones too, so neither was tried on the test mode.

2.15 Test suite
---------------
pytest took 104 CPU-s at bd13d6a. Much of it went to writing and reading the
225 ns records of the transmit tests line by line in Python, and to a full
pole search on a record with no step. The wrdata reader now parses a file
with numpy first (no comment character) and hands any file that numpy
refuses, or whose shape or values are wrong, to the line reader, so every
fault is reported as before. Both readers gave the same arrays, bit for bit,
on the step, tone and test-mode records of the runs above. The transmit
tests write their records with ``savetxt`` in the same format, and the no-fit
test of the step bench runs a two-evaluation search, which fails as the full
one does. The 314 tests then took 52 CPU-s, with the run at bd13d6a beside
them. The slowest test left is the ringing envelope of the pole fit (9 s),
whose search must run to its end to show that an unstable fit is refused.

2.16 Lower-sideband tone record of the model bench
--------------------------------------------------
The model bench ran its step and both 8 MHz tone records side by side, and
no row reads the figures of the lower record (err8_lower_db, tr8_lower_dbm).
The table gives the CPU time of each run, from one bench run at each corner.
The same bench took 559 CPU-s at tt beside other runs, so the times vary by
up to a quarter with the load of the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench (CPU-s)
     - Step (CPU-s)
     - Upper tone (CPU-s)
     - Lower tone (CPU-s)
   * - tt
     - 444
     - 88
     - 168
     - 167
   * - ss_cold
     - 462
     - 87
     - 175
     - 179
   * - ff_hot
     - 417
     - 91
     - 150
     - 158

The lower record cost 8.4 CPU-minutes over the three corners, and as much
again in the planted Q-pair swap, which reruns the bench at every corner.
The bench now runs the upper record alone, which model_8m compares. It still
prints the model's lower sideband (model8_lower_dbm), and the README sets it
beside the tx bench's lower record of the same run, which is the same
stimulus and length. Neither tone record can be cut by much. A 20 ps step in
place of 10 ps (22203 in place of 29988 time points) took 10 % less time at
tt, but moved tr8 from -0.466 to -0.377 dBm and err8 from -1.128 to
-1.214 dB. Moving the window 12.5 ns earlier, for a record of 212.5 ns,
moved err8 by +0.017 dB at tt and -0.039 dB at ss_cold, and cim3 by 0.6 dB
at both. Moving it 6.25 ns earlier kept err8 and tr8 within 0.005 dB but
moved cim3 by 0.1 dB, for under 3 % of the record. These were read from the
225 ns records. The records save v(rfout) alone.

2.17 Work run twice in CI (not changed)
---------------------------------------
Several benches simulate what another bench of the same run simulates too.
Each bench must stand alone, so none of this is shared. The times are
estimates from the runs above, and from section 2.8 (114 s) for the mismatch
nominal. The step record of signoff/fmod.toml at tt and that of the model
bench were equal, bit for bit.

.. list-table::
   :header-rows: 1

   * - Repeated work
     - CPU-minutes a CI run
   * - Nominal record of each of the 20 mismatch runs, which draws no mismatch
     - about 36 beyond one nominal
   * - Model tone record, the stimulus and length of the tx upper 8 MHz record
     - about 8.5
   * - Model step record, the step bench's record at the same corner
     - about 4.4
   * - Planted Q-pair swap, a model run at every corner while model_8m is open
     - about 13, the two model rows above again
   * - Step of signoff/fmod.toml, the same deck and cells as the step bench
     - 4.2

signoff reports that the Q-pair swap can catch nothing while model_8m misses
at tt and ss_cold, and still runs it. The layout is drawn by make and again
by each of the two layout faults, and spq_fmod is extracted by each
configuration, which takes seconds. The whole run of signoff/fmod.toml took
5.4 CPU-minutes on its own, 4.2 of them in its three step records.

3. Driver and tank
==================

3.1 Headroom against r_0
------------------------
At ss_cold the hv device needs about 1.16 V of V_GS at 9 mA, so a 0.55 V
source would need about 1200 um and r_0 of 12 ohm. The width is now set by A
(section 1.2), and the headroom rows of the tx bench watch both devices.

3.2 Tune bench bias
-------------------
The -Gm1 stand-in resistor of the tune bench carried DC and took 1.6 mA,
which pulled the TIA source to 0.40 V. It is AC-coupled through 1 nF.

3.3 ngspice traps in the tune and drvstab benches
-------------------------------------------------
Each ``ac`` in a loop made a new plot and dropped the loop vectors, so they
are kept with ``setplot const``. A ``save`` list made the ``.sp`` analysis
abort with no data, so drvstab keeps none. ``sp dec 50 10meg 20g`` ends at
19.95 GHz, so a one-point sweep at 20 GHz was added. ``pi`` is undefined in
netlist parameters, so the transformer uses the number.

3.4 mu has no interior minimum
------------------------------
drvstab now sinks the -Gm1 current of a replica copy of the core at each
corner (13.7 mA per side at tt, 9.4 mA at ss_cold, 19.1 mA at ff_hot) and
sweeps to 100 GHz. mu never turns up. Above about 30 GHz s12 s21 vanishes and
mu tends to ``1/|s22|``, which falls towards 1 from above as the output port turns
reactive (1.0195 at 20 GHz, 1.0002 at 100 GHz at tt). mu_min keeps the
10 MHz to 20 GHz range of its row, and a coupling margin, positive wherever
``(1 - |s11|^2)(1 - |s22|) > |s12 s21| (1 + |s11|)``, shows mu above 1 at every
swept frequency. Its minimum, 15.5 dB at 1.26 GHz at tt, is inside the sweep.

3.5 Tune plates
---------------
The plates of an open tune switch swung about 0.25 V around ground, so the
switch turned partly on at the trough. Returned to vdd by the inverted code
bit they stayed off, but at ff_hot with +3.7 dBm at the output they swung from
0.80 to 1.84 V, which puts 1.84 V across the lv gate oxide. The plates now
return to vdd/2 through a divider on the inverted bit. The returns shift the
tank peaks by up to 10 MHz at code 0, and the tune table was written again
(tt moved from code 17 to 18).

4. Bias, detector and LO buffer
===============================

4.1 Start-up hidden by the bench
--------------------------------
With the vbp wire load tied to ground, the ramp alone started a reference
with no start-up devices. The load now returns to vdd. Without the start-up
devices ff_hot still starts from leakage at 85 C, so a dead start-up shows at
tt and ss_cold only.

4.2 Reference ringing
---------------------
With light loads the current overshot on the ramp and jumped on supply
steps. A 0.5 pF MIM on each of vbn and vbp damps it.

4.3 Detector sensitivity
------------------------
The first detector, a small device in moderate inversion, rose only 3.5 mV at
-17 dBm on 19 mV of idle. It now runs in weak inversion (W/L 48 at 12.5 uA)
with 200 fF coupling and a 5 % idle offset.

4.4 Detector bench stimulus
---------------------------
Two ``pwl()`` calls in one B-source expression gave a 12.8 V tone, and
``pwl()`` extrapolates past its last point. One ``pwl()`` now carries both
levels and its last point is held at 10 us.

4.5 Comparator hysteresis
-------------------------
With the cross pair 1.5 times the diodes the hysteresis was 43 to 52 mV. A
ratio of 1.25 gives 16 to 26 mV.

4.6 LO pulse width
------------------
With a normal output stage (P/N 2.5) the pulse widened by about 10 ps,
because a switch gate is small below threshold and large in inversion. The
output stage now has P/N 1.56. Skew in the early stages spread ss_cold from
tt by up to 10 ps, so those stages stay balanced.

4.7 Non-overlapping LO buffer (not adopted)
-------------------------------------------
A skewed buffer, with strong first stage, weak pull-up in stage 2 and weak
pull-down in stage 3, left adjacent phases apart at 0.35 V at every corner
and crossing that was run (9.5 ps at tt, 24.5 ps at ss_cold, 5.3 ps at
ff_hot), at 1.30 mW a phase against 1.58 mW. A first stage of 1.2 um collapsed
the pulse at ss, 85 C. The gap made the core ring at ss_cold (note 1.15), so
the overlapping buffer stays, and lo_gap is open.

For the redesigned core two milder skews were run in the lobuf bench with the
previous core as the load. A stage 2 pull-up and a stage 3 pull-down of 12 um
gave gaps of 13.9, 35.9 and 9.3 ps at tt, ss_cold and ff_hot, and a stage 3
pull-down of 10 um alone 8.4, 24.8 and 6.5 ps. Pull-up and pull-down of 6 um
collapsed the pulse at ss_cold. With every switch open the redesigned core
still shows -6.4 to -6.7 mS at its RF node (c1loop bench, drain lag 16.7 to
19.2 degrees), so neither was built. At ss_cold the opposite, a wider pulse,
was later adopted (note 1.27).

5. Layout of the core
=====================

5.1 Drawing failures
--------------------
Each failure below came from DRC or LVS in signoff and was fixed in the
script.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - LVS, the tap end of XRTP open
     - Its Metal5 stub missed the tap strip. It now ends in the TopMetal1
       tap region.
   * - LVS, the vss end of XRTP
     - It reached vss only through a ptap, which signoff refuses. It is wired
       in metal to the vss line.
   * - pSD.b
     - A ptap sat too close to the rppd's pSD and was moved.
   * - Minimum metal area on Metal1 to Metal4
     - The via_stack PCell's inner pads and single-contact gate pads are too
       small. Pads of 0.42 um and a 0.6 um Metal1 bar on gate contacts were
       added.
   * - M5.b notches
     - Metal5 strips ended exactly at a via stack. They run 1 um past it.
   * - TM1.a and TM1.b
     - A strap crossed the gap between two C_1 units, and bridges ended as
       slivers on divider units. Straps leave from a unit's middle and
       bridges end on whole units.
   * - TopMetal1 inset
     - The cmim PCell pulls its plate in by -0.06 to 0.52 um with size, so
       fixed offsets broke. Merges use the PCell's own extents.
   * - M2.b, vdd18 to vbn
     - The narrower replica hv device brought its gate line onto the vbn
       line, which was moved.
   * - LU.b at the replica
     - It sat more than 20 um from a substrate tie. Ties were placed beside
       it.
   * - MIM.g
     - A single MIM above 5625 um2 fails. C_Z is built from 73 um units.
   * - MIM.gR, redesigned core
     - 213000 um2 of MIM with MIM input capacitors. They are PMOS gates
       now (note 1.26).
   * - LU.a at the input capacitors
     - With 20 um fingers the single well tie left P+ more than 20 um from
       an NWell tie. A second ntap row runs above the gate row.
   * - LVS, 24 extra nets after the resize
     - The switch straps named fixed strip numbers, so the new fingers of
       SW_Z, SW_R and SW_B floated. The straps take every even or odd strip.
   * - MIM.e in the planted divider slip
     - The rerouted divider plane passed 0.46 um from a MIM edge. It runs
       under tier 2 at 2 um from it.

5.2 LO coupling
---------------
At a 1 um track pitch the four LO phases coupled 62 fF phase to phase. At
1.5 um this fell to 36 fF, and the load of each LO line from 128-156 fF to
98-109 fF.

5.3 Simulation time of the extracted core
-----------------------------------------
The extracted core splits every multi-finger device into its fingers and adds
about 600 wiring capacitors, and a step run took three to four times as long
as on the schematic. The step record is now 0.14 us (step at 10 ns, note 2.10), the tx
records 0.225 us (note 2.4), and the mismatch run, which the
specification holds on the schematic, puts the schematic core back with every
wiring capacitor of the extraction (note 1.19).

6. Model
========

6.1 Compression at the step's level (not adopted)
-------------------------------------------------
The per-rail cubic of the model is fitted to the counter-IM3 of the
transistors' 8 MHz record. A first model raised its gain until the
compressed output at the step's settled level equalled the fitted gain,
since a cubic compresses a level held on one rail by c3 A^2 and a rotating
tone by only three quarters of that. The model bench gave model minus
transistors at 8 MHz, upper and lower sideband, of +0.33 and +0.84 dB at tt
and +1.34 and +0.13 dB at ss_cold, where model_8m missed. At tt the linear
fit alone already gave the transistors' upper tone (0.62 dBm against
0.62 dBm), so the step carries none of the extra compression that the cubic
puts on it, and the cubic fitted to the counter-IM3 overstates the
compression of the fundamental. The fitted gain is now the model's
small-signal gain, which gave -0.60 and -0.09 dB at tt, +0.39 and -0.83 dB at
ss_cold and -0.27 and -0.44 dB at ff_hot.

6.2 One level for the compression
---------------------------------
The cubic is fitted at the one level of the 8 MHz record, 0.2 V peak
differential, and not from a sweep of the baseband level on transistors,
because each further record of the extracted core costs about 3 CPU-minutes
a corner. The model's CIM3 therefore equals the transistors' counter-IM3 at
that level by construction (-32.4, -38.3 and -33.5 dBc at tt, ss_cold and
ff_hot), and only its change with level is the model's own.

6.3 Flatness at ss_cold
-----------------------
flat_5_10 is -1.83, -3.49 and -0.72 dB at tt, ss_cold and ff_hot. At ss_cold
the fitted loss term is -0.13 + 1.21j, whose imaginary part moves the
passband about 8 MHz below the carrier, as the transistors' balance of
-7.78 dB there shows, so the upper sideband droops by 10 MHz. Three attempts
were made with step runs of the drawn and extracted core, whose fitted droop
is the flatness of the model (it read -3.80 dB at ss_cold against the model
bench's -3.49 dB, which adds the compression). None reached -3 dB.

.. list-table::
   :header-rows: 1

   * - Change
     - Fitted droop at ss_cold (dB)
     - Other figures
   * - none
     - -3.80
     - skirt fit 20.4 dB, Q 0.86
   * - tune code 6 in place of 12 at ss_cold, the tank at 1522 MHz, which
       cut the drain lag from 14.2 to 13.0 degrees in c1loop runs
     - -3.48
     - fitted upper skirt 1.7 dB lower, which would leave the tx skirt near
       15 dB
   * - C_Z 12 pF and C_R 0.52 pF, to raise b with T held
     - -3.63
     - the fitted b fell from 10.2 to 9.1 ns at tt, and the droop worsened
       at tt and ff_hot (-2.29, -0.90 dB)
   * - C_F 1.7 pF and input poles of 32 pF, to widen the pole pair
     - -4.20
     - the fitted a fell only 8 % and the input pole was absorbed by the fit

At ss_cold the fitted passband is a narrow regenerative peak, and shifting
the fitted response by up to 6 MHz moved its droop by only 0.08 dB, so the
droop follows the regeneration as much as the offset of its centre. The
fitted b there is zero from 60 starts. Removing the drain lag or the
regeneration costs 5 dB or more of gain (notes 1.17 to 1.19), against the
0.28 dB of margin of main_tt, so the row stays open until the core is
redesigned.

On the redesigned core with the slow-corner bit (notes 1.27 to 1.29) the
model bench gives flat_5_10 of -2.66, -2.82 and -1.51 dB at tt, ss_cold and
ff_hot, so the row is met.

6.4 Icarus
----------
Under Icarus 13 a case statement over strings stopped with an operand width
error, and a string parameter could not be passed down to an instance, so the model reads its
parameter file through if-else compares and the benches name the file in a
macro.

6.5 Model of the redesigned core (open at tt)
---------------------------------------------
In the sign-off run of the redesigned core the model's upper 8 MHz tone lies
1.05 dB below the transistors' at tt, against 1 dB allowed, and 0.11 and
0.66 dB below at ss_cold and ff_hot. The step fit at tt puts T at its
200 ns bound with b/a of 0.106, so the fitted positive path is nearly absent
and the fitted response droops by 2.63 dB from 5 to 10 MHz. The input pole,
now near 8 ns, trades against a and b/a in the fit (note 1.23).

Three changes to the fit were run on the extracted core of that commit
(step records at the three corners, then the model bench at each), and none
was adopted:

- The input pole measured on its own. The step deck also recorded the input
  nodes fip and fin, a single pole was fitted to their differential step
  after a running mean over one LO period, and the rfout fit held it. tau_in
  came out at 11.6, 10.0 and 10.3 ns, b/a at 0, 0 and 0.34, and err8 at
  -1.02, -0.10 and -0.66 dB at tt, ss_cold and ff_hot. The input node is not
  a single pole: fip settles with about 6 ns over its first 12 ns to about
  0.75 of the step and then follows the loop, since the switched capacitors
  tie it to the RF node.
- T bounded to 12 to 24 ns around its capacitor ratio (17.8 ns). b/a stayed
  near zero at tt and ss_cold at the same error. With T held at 17.8 ns,
  forcing b/a to 0.3 doubled the fit error (0.78 to 1.98 % at tt, 1.74 to
  3.17 % at ss_cold).
- A 50 mV step in place of 200 mV, in a scratch deck. Its envelope settles
  1.0, 2.6 and 1.4 dB higher than the 200 mV step's at tt, ss_cold and
  ff_hot, so the 200 mV step is compressed, and the model, which puts its
  own cubic on the fitted gain, counts that compression twice. At tt the
  200 mV record's own spectrum gives 1.26 at +8 MHz against the transistors'
  tone of 1.44 (-1.1 dB), whatever the fit does, and the 50 mV record gives
  1.46. Checked against the sign-off tone records (never fitted to them), the
  50 mV fit gave err8 of +0.44, +1.28 and +0.28 dB with the input pole held,
  and +0.39, +0.99 and +0.41 dB with it free, so ss_cold then missed.

The tone records are not fitted, because model_8m compares the model with
them. What is left is a small-signal step for the fit together with a model
in which C_in loads the source impedance; neither has been built, and
model_8m at tt stays in signoff/pending.

7. Test mode, logic and noise
=============================

7.1 Step control with XSPICE devices
------------------------------------
ngspice sets trtol to 1 once XSPICE devices are in a deck, so the testmode
deck with d_cosim and its bridges ran 2.7 times longer than the tx decks on
an 80 ns record of the schematic core. ``set xtrtol=20`` keeps the tx
decks' setting and moved det by 0.4 mV. Ending the run with ``stop when`` on
done logged a convergence failure at the stop, so the record has a fixed
length that ends 6 ns after the edge that should raise done, and a run whose
done never rose fails.

7.2 Settle count of the test mode
---------------------------------
With 15 periods, in the tt record, det fell through the 120 mV threshold
83 ns after sel rose and the flag 12 ns later. The sequencer judges the flag
it saw two periods before the edge that raises done, so 34 ns are left.

7.3 What seqtb does not see
---------------------------
A synchroniser of one flop in place of two passes seqtb, because the model's
flag moves slowly against the clock. Only a look at the netlist or the RTL
finds it.

7.4 Flow run time and density
-----------------------------
With the platform's own tracks the flow took 7.6 CPU-minutes on eight
threads. The track pitches and the routing layer adjustment of the PDK's
closing notes with two threads took it to about 3.3. The KLayout deck adds
14 markers of the chip-level density rules, which a block of this size cannot
meet without fill, and they are printed but not counted (README, section 3).

7.5 Poly resistor noise
-----------------------
Before the noise figure was built on them, a lone rppd of 0.5 by 20 um
(10.3 kohm at tt) was run through .noise. It gave 1.000 times 4kTR at 1 MHz
and 0.991 times at 1496.5 MHz, where its own capacitance shunts it, and rsil
gave the same ratio at 1 MHz, so the kit's poly resistors make noise there.

7.6 Operating point of the noise deck
-------------------------------------
With every switch open the path capacitors float, and at ss_cold the
operating point fell back to a transient one. ``.option rshunt=1e10`` fixed
it and moved the -Gm1 current by 0.035 %. The RF nodes are held by an ideal
source in the deck, because a 1.34 kohm termination in its place let the C_1
loop regenerate and raised every noise part 30 to 60 times.

