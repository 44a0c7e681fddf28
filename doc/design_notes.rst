.. ==============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==============================================================================

=====================
Spoquad design notes
=====================

Each note gives what failed, its cause and the fix. Figures are from single
benches run with ``signoff sim`` on the schematic, or from scratch decks of the
same cells, as stated.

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
10 dB. The TIA is now 240 um wide (A near 1.5), and the headroom rows of the
tx bench watch both devices at every corner.

1.3 Input pole
--------------
An rppd and 8 pF MIM per pin were added for the input pole of finding C1. The
two C_B that sample each pin load that node by about 255 ohm, so the pole sits
near 70 MHz and moving to 12 pF changed the skirt by only 0.3 dB (scratch
deck, all corners). The pole was kept at 8 pF.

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

1.7 Skirt at ff_hot (open)
--------------------------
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

The natural frequency moves from about 8 MHz at ss_cold to 14 MHz at ff_hot.
The positive loop gain A A_Z - 1 is small, so the 31 % higher -Gm1 current at
ff_hot raises b by far more than its own share, and the MIM and rppd spread
adds 10 %. A -Gm1 bias that holds A over corners is the next step.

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
