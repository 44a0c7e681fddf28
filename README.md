# Spoquad

Spoquad is the transmit modulator and driver of a SAW-less 5G-NR FDD radio on
IHP SG13G2. It delivers -2 dBm or more into 50 ohm at 1448.5 MHz, the n74
uplink centre, and its skirt is meant to fall 15 dB or more 48 MHz away, in
the receive band.

Its core is a bandwidth-extended N-path filter-modulator. A 4-path passive
upmixer, fed through an isolated baseband input (SW_B, C_B), drives an NMOS
-Gm1 pair. The pair is wrapped by N-path switched-capacitor negative feedback
(SW_LB, C_F) and positive feedback (SW_Z, R_Z, C_Z) returned to a tap at
A_Z = 0.9 of the opposite drain, which form a complex pole pair. Cross-coupled
capacitors (C_1) from each drain to the opposite RF node supply the charge
that the RF node would otherwise carry from one path into the next. An
sg13_hv common-gate TIA on the 1.8 V rail absorbs the -Gm1 current and drives
a lumped 1.4:1 transformer of Q 10, tuned by a 5-bit cap_cmim bank.

```
 bbip bbin bbqp bbqn                                     vdd18 (centre tap)
   |    |    |    |                                            |
 [R_in C_in, SW_B C_B x8]--[SW_1 x8]--vi--C_c--[-Gm1]--vo--[hv CG TIA]--drp/drn--[xfmr 1.4:1]--rfout--50 ohm
                                      |  \            /  |                |                       |
                                      |   +---C_1---+    |           [ctune 5 b]             [det]--[cmp]--flag
                                      +-[SW_LB, C_F]-----+                                              |
                                      +-[SW_Z, R_Z, C_Z]--tap = 0.9 vo(opposite side)                  vth
 lo1..lo4 --[lobuf x4]-- every switch gate          [bias]-- vbn, vbp
```

## 1. Results

The figures below come from `signoff run signoff/spoquad.toml` on the
schematic of every block (no layout is drawn yet), at the three locked
corners. The model, the sequencer and the extracted core are not built yet,
so the rows that need them are listed in signoff/pending and have no figure.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt, output at 8 MHz (dBm) | at least -2 | 2.19 | | | met, schematic |
| pout_8m, output at 8 MHz (dBm) | at least -2 | 2.19 | -1.20 | 1.97 | met on the schematic, extracted core not drawn |
| skirt_48m, 8 MHz over 48 MHz (dB) | at least 15 | 15.79 | 16.83 | 13.15 | missed at ff_hot, schematic |
| power_typ, both rails (mW) | at most 60 | 50.94 | | | met, schematic |
| pole_q, from the step fit | at most 1.5 | 0.64 | 0.51 | 0.65 | met, schematic |
| mc_yield, samples kept of 20 | at least 0.95 | | 1.00 | | met, schematic |
| det_delta (dB) | at least 10 | 15.02 | 14.58 | 15.39 | met, schematic |
| det_flags, of 2 | at least 2 | 2 | 2 | 2 | met, schematic |
| driver_mu | at least 1 | 1.019 | 1.016 | 1.024 | met, schematic |
| bias_start (uA) | 5 to 100 | 26.1 | 20.0 | 34.3 | met, schematic |
| flat_5_10, model_8m, cim3, noise_48m | | | | | not built (model) |
| testmode, seq_bench, seq_cases, seq_reset, flow_drc, flow_setup, flow_hold | | | | | not built (sequencer) |

The project adds rows of its own for the design review. They are met on the
schematic at every corner where they apply.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sideband, wanted over image (dB) | at least 30 | 71.3 | 68.2 | 70.9 |
| vi_budget, RF node at 8 MHz (mV) | at least 60 | 100.6 | | |
| gm1_headroom, least V_DS - V_DSAT (V) | at least 0 | 0.052 | 0.035 | 0.118 |
| hv_headroom, least V_DS - V_DSAT (V) | at least 0 | 0.426 | 0.623 | 0.356 |
| fit_match, step fit error (%) | at most 5 | 0.71 | 2.45 | 0.67 |
| gm1_vds_off, -Gm1 drain on the ramp (V) | at most 1.5 | 0.76 | 0.57 | 0.95 |
| det_load, detector input (fF) | at most 50 | 20.8 | 20.6 | 21.2 |

The step fit gives a natural frequency of 9.8 MHz at tt, 8.5 MHz at ss_cold
and 13.6 MHz at ff_hot, and a 5-to-10 MHz droop of -1.0, -2.7 and +0.3 dB.
These fitted droops are schematic figures from the step bench; the binding
flat_5_10 row is judged on the model, which is not built yet.

## 2. Set-up

Two commands set up and check a fresh machine:

```
make typ     # the whole modulator at tt from bench I/Q tones: tx and step benches
make test    # pytest of the measurement code, then signoff run on each configuration
```

`make corners` runs the tx and step benches at the three corners, `make mc` the
mismatch run at ss_cold and `make tune` writes the tune table
(benches/tune_table.inc) from the tune bench. `.ci/run` installs the Python
packages of requirements.txt, prints signoff/pending and runs `make test`.

The required tools are signoff (the project's sign-off command), ngspice with
the OSDI models of the IHP SG13G2 PDK under $PDK_ROOT, GNU make and Python 3
with numpy, scipy and pytest. The last line of `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, and SIGNOFF FAIL means that something
else failed.

## 3. Files

The project is laid out as below.

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block, and the top cell spoquad |
| benches | ngspice decks, their post scripts, the mc command bench and the generated tune table |
| measure | single-bin DFT, envelope demodulation and pole fit (Python) |
| scripts | tune table generator |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest tests of the measurement code and the tune table generator |
| doc | design review and design notes |

## 4. CPU time

Each figure is the time from the first to the last file of a run in
build/signoff/spoquad/spec, taken from the same `signoff run`, which ran the
benches eight at a time on an 8-core machine. Each ngspice run uses one
thread, so the time is close to its CPU time.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| tx (two 0.4 us records) | 3 | 5.3 to 5.7 | 16.5 |
| step (0.3 us) | 3 | 1.9 to 2.2 | 6.1 |
| mc (sample and nominal step runs) | 20 | 3.6 | 71.1 |
| startup | 3 | 1.2 to 2.3 | 5.3 |
| det | 3 | 0.3 | 0.9 |
| drvstab | 3 | under 0.1 | under 0.1 |

The whole spec check took 806 s of wall time and about 100 CPU-minutes. A
0.4 us record took 2.7 to 2.8 minutes under that load, against 2.5 minutes
(149 s) when four records ran at once on an idle machine.
