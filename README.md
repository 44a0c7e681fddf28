# Spoquad

Spoquad is the transmit modulator and driver of a SAW-less 5G-NR FDD radio on
IHP SG13G2. At its three sign-off corners, tt, ss_cold and ff_hot, it
delivers -2 dBm or more into 50 ohm at 1448.5 MHz, the n74 uplink centre, and
its skirt is meant to fall 15 dB or more 48 MHz away, in the receive band.

Its core is a bandwidth-extended N-path filter-modulator. A 4-path passive
upmixer, fed through an isolated baseband input (SW_B, C_B), drives an NMOS
-Gm1 pair. The pair is wrapped by N-path switched-capacitor negative feedback
(SW_LB, C_F) and positive feedback returned to a tap at A_Z = 0.9 of its own
drain. In the positive path a switched capacitor C_R takes each path's charge
in its phase and gives it to C_Z two phases later (SW_Z, C_R, SW_R), so its
time constant C_Z / (f_LO C_R) is a ratio of capacitors. Cross-coupled
capacitors (C_1) from each drain to the opposite RF node supply the charge
that the RF node would otherwise carry from one path into the next. An
sg13_hv common-gate TIA on the 1.8 V rail absorbs the -Gm1 current and drives
a lumped 1.4:1 transformer of Q 10, tuned by a 5-bit cap_cmim bank.

Each pin reaches its samplers through 100 ohm and a 49 pF inverted PMOS gate,
so the source of a path is 664 ohm and the pole pair, not the input pole,
carries most of the skirt. Three static trim pins are set once per process
corner from the same generated table as the tank code (benches/tune_table.inc):
trim0 and trim1 switch a 0.25 and a 0.75 pF unit onto the lower side of the
A_Z taps, which holds A A_Z within 3 % over the corners, and trim2, the
slow-corner bit, widens the LO pulses, switches in half a unit more C_1 and
adds a quarter to the -Gm1 bias at ss.

```
 bbip bbin bbqp bbqn                                     vdd18 (centre tap)
   |    |    |    |                                            |
 [R_in C_in, SW_B C_B x8]--[SW_1 x8]--vi--C_c--[-Gm1]--vo--[hv CG TIA]--drp/drn--[xfmr 1.4:1]--rfout--50 ohm
                                      |  \            /  |                |                       |
                                      |   +---C_1---+    |           [ctune 5 b]             [det]--[cmp]--flag
                                      +-[SW_LB, C_F]-----+                                              |
                                      +-[SW_Z, C_R, SW_R, C_Z]--tap = A_Z vo (own side), trim0 trim1   vth
 lo1..lo4 --[lobuf x4]-- every switch gate          [bias]-- vbn, vbp      trim2: LO width, C_1, bias at ss
```

## 1. Results

The figures below come from `signoff run signoff/spoquad.toml` on the
redesigned core, and `.ci/run` on a clean clone gave the same figures
(section 6). The tx, step, model, c1loop
and lobuf benches simulate the extracted netlist of the drawn core
(capacitance only) with every other block as its schematic. The mismatch run
puts the core's schematic back with every wiring capacitor of its extraction,
as the specification holds that row on the schematic. The model rows come
from the real-number model, fitted at each corner to that corner's transistor
runs (section 2). doc/datasheet.rst, written by `make datasheet` from the
sign-off run of section 6, gives every row at every corner with its margin and
tag, the line-up and its plots.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt, output at 8 MHz, weaker sideband (dBm) | at least -2 | -0.20 | | | met, extracted |
| pout_8m, output at 8 MHz, weaker sideband (dBm) | at least -2 | -0.20 | -1.82 | +0.62 | met, extracted |
| skirt_48m, 8 MHz over 48 MHz, upper side (dB) | at least 15 | 17.76 | 19.08 | 16.69 | met, extracted |
| power_typ, both rails (mW) | at most 60 | 58.36 | | | met, extracted |
| pole_q, from the step fit | at most 1.5 | 0.52 | 0.54 | 0.54 | met, extracted (both configurations) |
| mc_yield, samples kept of 20 | at least 0.95 | | 1.00 | | met, schematic core with extracted wiring |
| det_delta (dB) | at least 10 | 15.02 | 14.58 | 15.39 | met, schematic |
| det_flags, of 2 | at least 2 | 2 | 2 | 2 | met, schematic |
| driver_mu | at least 1 | 1.019 | 1.016 | 1.024 | met, extracted core as the TIA input |
| bias_start (uA) | 5 to 100 | 26.1 | 20.0 | 34.3 | met, extracted core as the load |
| flat_5_10, 10 MHz over 5 MHz (dB) | -3 to 3 | -2.66 | -2.72 | -1.48 | met, model |
| model_8m, model minus transistors at 8 MHz (dB) | -1 to 1 | -1.04 | -1.45 | -0.64 | missed at tt and ss_cold, model against extracted |
| cim3, stretch (dBc) | at most -40 | -37.6 | -37.6 | -37.6 | missed, model |
| seq_bench, failures | at most 0 | 0 | | | met, logic |
| seq_cases, cases run | at least 3 | 4 | | | met, logic |
| seq_reset, unknown outputs after reset | at most 0 | 0 | | | met, logic |
| flow_drc, violations | at most 0 | 0 | | | met, routed sequencer |
| flow_setup, worst setup slack (ns) | at least 0 | 4.57 | | | met, routed sequencer |
| flow_hold, worst hold slack (ns) | at least 0 | 0.12 | | | met, routed sequencer |
| testmode, pass bits of 2 | at least 2 | 2 | | | met, extracted |
| noise_48m, stretch, .noise estimate (dBc/Hz) | at most -150 | -164.4 | -162.1 | -164.3 | met, estimate on extracted |

The project adds rows of its own for the design review. The tx, step and
c1loop rows are judged on the extracted core. path_loss takes the smaller of
the two sidebands' net loss per path.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| sideband, wanted over image (dB) | at least 30 | 42.11 | 32.82 | 48.00 | met |
| balance, upper over lower sideband (dB) | -1 to 1 | -0.29 | -0.51 | +0.03 | met |
| path_loss, net loss per path (mS) | 0.05 to 0.25 | 0.187 | 0.421 | 0.148 | missed at ss_cold |
| core_skirt, skirt from the input node (dB) | at least 12 | 11.01 | 12.89 | 9.58 | missed at tt and ff_hot |
| pole_pair, fitted b/a | 0.3 to 0.75 | 0.92 | 0.94 | 1.50 | missed |
| c1_residual, RF node with every switch open (fF) | at least 200 | 118 | 83 | 146 | missed |
| tap_ratio, A_Z tap over own drain | 0.85 to 0.95 | 0.917 | 0.942 | 0.859 | met |
| lo_gap, adjacent LO phases at 0.35 V (ps) | at least 0 | -14.6 | -60.7 | -12.4 | missed |
| vi_budget, RF node at 8 MHz (mV) | at least 60 | 64.2 | | | met |
| gm1_headroom, least V_DS - V_DSAT (V) | at least 0 | 0.125 | 0.019 | 0.165 | met |
| hv_headroom, least V_DS - V_DSAT (V) | at least 0 | 0.527 | 0.643 | 0.424 | met |
| fit_match, step fit error (%) | at most 5 | 0.70 | 0.59 | 0.56 | met |
| gm1_vds_off, -Gm1 drain on the ramp (V) | at most 1.5 | 0.50 | 0.57 | 0.60 | met |
| det_load, detector input (fF) | at most 50 | 20.8 | 20.6 | 21.2 | met |

The line-up below follows the upper 8 MHz tone from the pin to rfout in the
same tx runs (extracted core). Each pin is driven with 100 mV peak through
50 ohm around a 0.15 V common mode, the level at which every bench that drives
the pins was run. Runs of the same stimulus at a 0 V common mode fail -2 dBm
on the weaker sideband at ss_cold and 15 dB of skirt at ss_cold and ff_hot.

| Stage | tt | ss_cold | ff_hot |
|---|---|---|---|
| input node after R_in (mV) | 76.2 | 72.3 | 81.0 |
| RF node (mV) | 64.2 | 56.4 | 69.2 |
| gate over RF node | 0.869 | 0.885 | 0.849 |
| A, gate to drain | 1.97 | 1.80 | 2.13 |
| rfout (mV) | 309 | 256 | 341 |
| net loss per path, upper and lower (mS) | 0.19, 0.30 | 0.42, 0.53 | 0.15, 0.23 |
| upper, lower sideband (dBm) | -0.20, +0.09 | -1.82, -1.31 | +0.65, +0.62 |
| core and driver rails (mW) | 9.35, 49.00 | 7.06, 35.65 | 12.00, 74.55 |

The same runs print the figures below, which gate nothing. The transistor
CIM3 is the counter-IM3 at f_LO - 24 MHz of the 8 MHz record. The last two
lines come from the c1loop bench, with every switch open.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fitted natural frequency (MHz) | 24.0 | 8.3 | 19.6 |
| fitted 5-to-10 MHz droop (dB) | -2.90 | -2.98 | -1.61 |
| RF gain, drain over RF node (step) | 1.71 | 1.57 | 1.81 |
| transistor CIM3 (dBc) | -37.6 | -37.6 | -37.6 |
| RF node conductance (mS) | -5.85 | -6.14 | -6.13 |
| drain lag behind the RF node (degrees) | 16.1 | 15.6 | 18.2 |

The redesigned core holds its net loss per path positive on both sidebands at
every corner, so the RF node no longer regenerates in operation. At ss_cold
adjacent LO phases parted at the switch threshold and the passband sat below
the carrier (-4.52 and +0.33 dBm). The slow-corner bit widens the LO pulses
there by about 50 ps and switches in half a unit more C_1, which gave -2.32
and -1.01 dBm. The TIA device's gate resistance, set by its finger width,
lags the common gate at RF, and its fingers are now 8 um (256 um in 32),
which takes ss_cold to -1.82 and -1.31 dBm with 19 mV of -Gm1 headroom and
puts the sidebands within 0.6 dB of each other at every corner (design
notes, sections 1.27 to 1.30). The loss per path at ss_cold stays above the
0.25 mS of path_loss. With every switch open the RF node still shows about
-6 mS, so the LO phases keep their overlap.

signoff/fmod.toml passes on its own: zero DRC errors, an LVS match of 114
devices and 17 ports, capacitance extraction (5934 fF of wiring on a cell of
0.46 mm2), pole_q on the extracted core at every corner, and the planted
layout slip caught by LVS. In signoff/spoquad.toml the planted divider slip is
caught by tap_ratio. The core holds 160443 um2 of MIM, under the kit's
recommended 174800 um2 per chip, and its input capacitors are PMOS gates for
that reason.

`make crossed BENCHES="step c1loop"` was run on this core. At the ten
crossings pole_q, fit_match and tap_ratio hold, pole_pair and c1_residual
miss as they do at the locked corners, and the fitted gain falls to 1.2 to
2.0 dB at the four crossings with the driver rail at 1.62 V, against 5.4 dB
at ss_cold (design notes, section 1.14). The crossings are listed in
signoff/pending.

## 2. Model

The real-number model (model/spq_model.sv) is the baseband equivalent of the
filter-modulator. The complex envelope x = I + jQ of the differential
baseband drives three states, each updated every 20 ps by a forward step:

```
tau_in dx_in/dt = x - x_in                         input pole
a      dv/dt    = x_in - (1 + kappa) v + (b/T)(v - u)   RF node
T      du/dt    = v - u                            C_Z plate
y_I + j y_Q     = g (v_I - c3 v_I^3) + j g (v_Q - c3 v_Q^3)
```

Its transfer function is H(s) = g (1 + sT) / (((1 + sT)(1 + s a + kappa) -
s b)(1 + s tau_in)), the form of the pole fit. The complex loss kappa carries
the charge sharing of the RF node, whose imaginary part moves the passband
off the carrier, so the two sidebands differ as the transistors' do. The
cubic acts on each rail because each path holds one rail of the envelope in
its own phase, which gives the counter-IM3 at minus three times the tone. A
detector low-pass (19 ns, the time constant of spq_det) and a threshold
(-9.5 dBm, the log-centre of the det bench's window) give the comparator
flag that the sequencer bench reads.

The model bench (benches/model.py) runs at each corner. It simulates the
baseband step of the step bench and the upper 8 MHz record of the tx bench on
transistors with the extracted core, fits g, a, b, T, tau_in and kappa to the
step envelope, fits c3 to the counter-IM3 of the upper 8 MHz record, writes
the parameter file, and runs the model in Icarus on 5, 8 and 10 MHz upper
tones and an 8 MHz lower tone over a 1 us window after 1 us of settling. The
8 MHz upper record also gives the model's CIM3. `make model` copies each
corner's parameter file to model/params_CORNER.txt, which the sequencer
bench (tt) and the noise bench read. The table gives the figures of the
model bench, with the transistors' lower 8 MHz tone taken from the tx bench
of the same sign-off run, which has the same stimulus and record.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model, upper 8 MHz (dBm) | -1.24 | -3.28 | +0.01 |
| transistors, upper 8 MHz (dBm) | -0.20 | -1.82 | +0.65 |
| model, lower 8 MHz (dBm) | -0.29 | -0.74 | +0.20 |
| transistors, lower 8 MHz, tx bench (dBm) | +0.09 | -1.31 | +0.62 |
| model minus transistors, lower (dB) | -0.38 | +0.57 | -0.42 |
| flat_db, model (dB) | -2.66 | -2.72 | -1.48 |
| CIM3, model and transistors (dBc) | -37.6 | -37.6 | -37.6 |
| fitted Q, natural frequency (MHz) | 0.52, 24.0 | 0.54, 8.3 | 0.54, 19.6 |
| fitted a, b, T (ns) | 6.8, 6.3, 50.6 | 198, 186, 0.31 | 6.8, 10.3, 21.8 |
| kappa | 0.142 + 0.242j | -0.500 + 0.138j | 0.470 + 0.166j |
| c3 (1/V^2) | 3.06 | 0.93 | 3.56 |

The cubic is fitted at the one level of the 8 MHz record, so the model's CIM3
equals the transistors' there by construction and the cim3 row reads the
transistors' counter-IM3 through the model (design notes, section 6.2). At
ss_cold the fit puts T at 0.31 ns and Re kappa at its bound of -0.5, so its
positive path is no more than a larger a. The model's upper tone
lies 1.04 and 1.45 dB below the transistors' at tt and ss_cold, because the
200 mV step of the fit is compressed and the model adds its own cubic on the
fitted gain (design notes, section 6.5).

## 3. Test mode

In test mode the sequencer spq_seq (logic/spq_seq.sv) selects the in-band
tone (8 MHz) and then the offset tone (48 MHz), waits a programmable settle
time for the detector after each, samples the synchronised comparator flag,
and latches two pass bits for the tester with a done bit. It runs from the
100 MHz tester clock with a synchronous active-low reset, and its ports and
registers are listed below.

| Name | Kind | Width | Reset | Function |
|---|---|---|---|---|
| clk | input | 1 | | tester clock, 100 MHz |
| rst_n | input | 1 | | synchronous reset, active low |
| start | input | 1 | | begins a test on the first edge while idle, and a test once begun runs to its end; the fall of start returns the sequencer from DONE to idle |
| settle | input | 8 | | wait in clock periods, sampled when a test begins (one period for 0 or 1) |
| flag | input | 1 | | comparator flag, asynchronous |
| sel | output | 1 | 0 | high during the offset wait only (48 MHz tone) |
| pass_inband | output | 1 | 0 | synchronised flag at the end of the in-band wait |
| pass_offset | output | 1 | 0 | inverse of the synchronised flag at the end of the offset wait |
| done | output | 1 | 0 | high from the end of the offset wait until start falls, one period if start fell before |
| state | register | 2 | IDLE | IDLE, INBAND, OFFSET, DONE |
| settle_held | register | 8 | 0 | settle as sampled at the start of the test |
| count | register | 8 | 0 | periods left in the current wait |
| flag_meta, flag_sync | register | 1 each | 0 | two-flop synchroniser of flag |

Four benches judge it. seqtb runs spq_seq around the model with the tt
parameters in Icarus, in four cases (both pass, in-band 20 dB low, offset
18 dB high, both wrong), and checks sel, the pass bits and done in each.
seqreset drives every input, unknown values included, through reset and
counts unknown outputs at every clock after it. flow takes spq_seq through
the stock OpenROAD flow of the PDK (flow/run_flow.py, flow/config.mk), with
the slow and fast Liberty corners repaired together and a 5 % derate in the
SDC. Its violation count adds the router's DRC, antenna violations, the
KLayout DRC markers and the slew, fanout and capacitance violations. The 14
KLayout markers of the chip-level density rules are printed beside it
(density_markers) and not counted, because fill is placed at the chip level
and a 100 um block cannot meet a density window alone. testmode runs the
whole modulator on transistors at tt, with the drawn core extracted, and
spq_seq in Icarus through ngspice's d_cosim. The tone is switched by sel
through 50 ohm per pin, the flag returns through an analog-to-digital bridge,
and vth is the det bench's 0.12 V.

| Bench | Figures at tt |
|---|---|
| seqtb | failures 0, cases 4 |
| seqreset | unknown outputs 0 over 5120 checks |
| flow | violations 0, setup slack 4.57 ns (flag input, 5 ns bound), hold slack 0.12 ns |
| testmode | passes 2 with settle 15 (150 ns at 100 MHz); shorter waits are not covered; det 800 mV in band and 28 mV at the offset against 120 mV |

## 4. Set-up

Two commands set up and check a fresh machine:

```
make typ     # the whole modulator at tt from bench I/Q tones: tx and step benches
make test    # pytest of the measurement code, then signoff run on each configuration
```

Both install the Python packages of requirements.txt first and draw the core
(build/gds/spq_fmod.gds), because every bench simulates its extracted netlist.
`make typ` and `make corners` run every bench of their job (scripts/job.sh)
and print each row's figure and verdict, and they fail only where a bench gave
no figures, so a missed row does not stop the job. `make corners` runs the tx
and step benches at the three corners, `make mc`
the mismatch run at ss_cold, `make tune` writes the tune table
(benches/tune_table.inc) from the tune bench, with the core trims of each
process corner, and `make crossed` runs benches
at the crossed corners (BENCHES="step c1loop" for the core). `make layout` draws
the core, `make png` renders doc/spq_fmod_layout.png from it, `make pex`
extracts it and `make post` runs tx and step on the extracted core at the
three corners. `make model` fits the model at the three corners and writes
model/params_CORNER.txt, `make testmode` runs the test-mode bench at tt, and
`make datasheet` writes doc/datasheet.rst and its plots from the last
`signoff run` of signoff/spoquad.toml (build/signoff/spoquad). `.ci/run`
checks that the tools are present, prints signoff/pending, runs `make test`
and then `make datasheet`.

The required tools are signoff (the project's sign-off command), ngspice with
the OSDI models of the IHP SG13G2 PDK under $PDK_ROOT, KLayout with the PDK's
PCells, Magic and Netgen (which signoff runs for extraction and LVS), Icarus
Verilog (for the model, the sequencer benches and ngspice's d_cosim), Yosys
and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, GNU make, and Python 3
with the packages of requirements.txt (numpy, scipy, matplotlib and pytest). The last line of `signoff run` is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, and SIGNOFF FAIL means
that something else failed.

## 5. Files

The project is laid out as below.

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the top cell spoquad |
| layout | KLayout script that draws spq_fmod, and its PNG writer |
| benches | ngspice decks, their post scripts, the command benches (model, mc, noise, testmode), the Icarus benches and the generated tune table |
| model | real-number model and its generated parameter files, one per corner |
| logic | test sequencer spq_seq |
| flow | OpenROAD flow settings, SDC and runner for spq_seq |
| measure | single-bin DFT, envelope demodulation, pole fit, phasor ratio, path loss and core skirt, and model parameter files (Python) |
| scripts | bench job runner, tune table generator, crossed-corner runner, datasheet generator |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | pytest tests of the measurement code and the scripts, their inputs (cases) and the planted faults (faults) |
| doc | design review, design notes, the generated datasheet and its plots, and the layout plot |

## 6. CPU time

`.ci/run` on a clean clone of commit 78a7e11, with HOME an empty folder and
nothing else running on an 8-core machine, took 21.1 minutes of wall time and
123.9 CPU-minutes (user 122.9, sys 1.1), and exited 0, within the project's
budget of 200 CPU-minutes and the 30 minutes aimed at. Its two sign-off runs
gave the figures of sections 1 to 3: SIGNOFF PASS for fmod, and SIGNOFF OPEN
for spoquad with everything that failed listed in signoff/pending, the
planted divider slip and sequencer slip caught, and the planted Q-pair swap
listed there because model_8m, which it targets, misses at tt and ss_cold
without it. doc/datasheet.rst was written from that run.

The clean-clone run of d7b219a took 233.5 CPU-minutes and 40.9 minutes.
Since then the model bench runs one tone record in place of two, the step
record is 6.7 % shorter, the lobuf bench runs at a 1 ps step and the test
suite reads its records through numpy (design notes, sections 2.10 and 2.13
to 2.16), which by the single-run times of those notes saves about 27
CPU-minutes. The rest of the difference is the machine: the same tx records
took 8.2 to 8.7 minutes in this run against 15.6 to 15.9 minutes then, so the
CPU time of a run varies by nearly a factor of two with the load of the host.

Each figure below is the time from the first to the last file of a run in
build/signoff. The two configurations run at once and share the cores, so a
run that overlapped more runs than there are cores took longer than its own
CPU time. The model bench runs its step and its tone record side by side,
and a planted fault runs its corners side by side.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| mc (nominal and sample step runs in turn, schematic core with extracted wiring) | 20 | 2.4 to 4.1 | 54.0 |
| tx (two 0.225 us records and one 0.1625 us record, extracted core) | 3 | 8.2 to 8.7 | 25.4 |
| model (0.14 us step and one 0.225 us record side by side, extracted core, then Icarus) | 3 | 3.8 to 4.0 | 11.8 |
| step, fmod.toml | 3 | 2.6 to 2.8 | 8.0 |
| testmode (0.32 us record, extracted core, sequencer in Icarus) | 1 | 3.7 | 3.7 |
| step (0.14 us, extracted core), spoquad.toml | 3 | 1.2 to 1.3 | 3.7 |
| lobuf | 3 | 1.0 | 3.0 |
| flow (OpenROAD, two threads) | 1 | 2.2 | 2.2 |
| startup | 3 | 0.6 | 1.9 |
| det, drvstab, c1loop, noise, seqtb, seqreset | 14 | under 0.4 | 2.0 |

The planted faults (divider slip, Q-pair swap and sequencer slip, each at
every corner) ran after the spec rows and took 274 s of wall time in
signoff/spoquad.toml and 13 s in signoff/fmod.toml, by signoff's log.

An extracted core takes three to four times as long to simulate as its
schematic, because every finger of a multi-finger device is a device of its
own and about 640 wiring capacitors are added. The tx records were cut from
0.35 to 0.225 us for this reason (design notes, section 2.4), and the
command benches merge the parallel fingers into one device each, which
halves their time and leaves their figures unchanged (design notes, section
2.5).

## 7. Open items

Everything that fails in sign-off is listed in signoff/pending with its best
figure. The loss per path at ss_cold is 0.42 mS against 0.25 mS. The model
misses the transistors by 1.04 and 1.45 dB at tt and ss_cold, the skirt from
the input node is under 12 dB at tt and ff_hot, the fitted b/a lies above
0.75 at every corner, the LO phases overlap and the RF node keeps under
200 fF with every switch open. At the four crossed corners with the driver rail
at 1.62 V the fitted gain is 1.2 to 2.0 dB, against 5.4 dB at ss_cold. The
output row pout_8m fails at ss, 85 C, a 1.08 V core rail and a 1.62 V driver
rail (ss_hot_low of scripts/crossed.py, wcs passives). A run of the tx
bench's stimulus there, on the extracted core with the ss row of the tune
table, gave -7.27 dBm on the upper 8 MHz sideband against -2 dBm, with a
17.46 dB skirt. The tx bench has not been run at the other nine crossings,
ss_cold_high, ff_hot_low, ff_cold_high, ss_bcs_cold_low, ff_wcs_hot_high,
sf_typical, fs_typical, ff_hot_vdd_low and ss_cold_vdd_high. The CPU time of
`.ci/run` is given in section 6.
