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

RESULTS_TABLE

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

CPU_TABLE
