#!/usr/bin/env python3
# ==============================================================================
# noise.py  Output noise 48 MHz out, .noise estimate
# ==============================================================================
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so this figure is an estimate from .noise on the blocks. The core
# is copied from the netlist with its LO pins low, so every switch is open and
# the -Gm1 pair, its replica bias and spq_bias sit at their own operating
# point, with the RF nodes held by an ideal source. The output noise of these
# blocks at f_LO + 48 MHz is scaled by the shape of the model's filter at
# 48 MHz against its value at the carrier, and the driver's noise is added
# unshaped. The noise current that the gate network drives into the RF node and
# the kT/C noise of the switched paths are left out.
#
# The filter is read from model/params_<corner>.txt, which `make model` writes
# and which is committed. This bench therefore uses the committed fit of its
# corner, and a fit that was rerun but not committed is not seen here.
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import decks  # noqa: E402
from benches.decks import BenchError  # noqa: E402
from measure import MeasureError, modelparams, polefit  # noqa: E402

TITLE   = "Spoquad -Gm1, bias and driver noise at f_LO + 48 MHz"
OUTPUTS = ("operating.txt", "gain.txt", "noise.txt")

F_LO          = 1448.5e6
OFFSET        = 48e6
F_CARRIER     = 8e6
BB_PEAK       = 0.2
BB_CM         = 0.15
GM1_MA        = (1.0, 40.0)
SUM_TOLERANCE = 1e-4

# Top-level instances of the deck, by the part of the figure they feed
GROUPS = {
    "xfmod":  "gm1_bias",
    "xbias":  "gm1_bias",
    "xtia":   "driver",
    "xtune":  "driver",
    "xxfmr":  "driver",
    "xdet":   "driver",
}

CORE        = re.compile(r"^(\.subckt\s+)spq_fmod(\s[^\n]*(?:\n\+[^\n]*)*)(.*?)^\.ends\b[^\n]*",
                         re.M | re.S | re.I)
PRINTED     = re.compile(r"^(\S(?:.*\S)?)\s+=\s+(\S+)\s*$")
DEVICE_PATH = re.compile(r"^onoise_(?:[a-z]\.)?([^.\s]+)")
FAILED      = re.compile(r"(?i)aborted|singular matrix|transient op|using\s+klu")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def core_with_rf_ports(netlist: str) -> str:
    """The netlist with spq_fmod copied as spq_fmod_rf, its RF nodes vip and vin made ports."""
    core = CORE.search(netlist)
    if core is None:
        raise BenchError("spq_fmod is missing from the netlist")
    ports, body = core.group(2), core.group(3)
    for net in ("vip", "vin", "vop", "von"):
        if not re.search(rf"(?m)^[^*\n].*\s{net}(\s|$)", body):
            raise BenchError(f"spq_fmod has no net {net}")
    copy = f"{core[1]}spq_fmod_rf{ports}\n+ vip vin{body}.ends spq_fmod_rf"
    return netlist[:core.start()] + copy + netlist[core.end():]


def deck_body() -> str:
    """The bench around the core copy, after the header and the netlist."""
    frequency = F_LO + OFFSET
    return f""".include {ROOT / "benches" / "tune_table.inc"}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvdd     vdd      0        {{vdd}}
Vvdd18   vdd18    0        {{vdd18}}
Xbias    vdd  0  vbn  vbp  spq_bias

* ------------------------------------------------------------------------------
* Core, every switch open
* ------------------------------------------------------------------------------
* With the LO pins low no path capacitor touches the RF node, whose N-path
* response the model's filter carries. The RF nodes are held by an ideal
* differential source, which also breaks the C_1 loop that regenerates with
* the switches open.
Vbb      bbs      0        {BB_CM}
Rbip     bbs      bbip     50  noisy=0
Rbin     bbs      bbin     50  noisy=0
Rbqp     bbs      bbqp     50  noisy=0
Rbqn     bbs      bbqn     50  noisy=0
Xfmod    vdd  vdd18  0  vbn  bbip  bbin  bbqp  bbqn  0  0  0  0  vop  von
+        trim0  trim1  trim2  vip  vin  spq_fmod_rf
Vtr0     trim0    0        {{vdd*tz0}}
Vtr1     trim1    0        {{vdd*tz1}}
Vtr2     trim2    0        {{vdd*tz2}}
Vcm      cm       0        {BB_CM}
Vrf      rf       0        dc 0  ac 1
Erfp     vip      cm       rf  0  0.5
Erfn     vin      cm       rf  0  -0.5

* ------------------------------------------------------------------------------
* Driver, tank, transformer and detector
* ------------------------------------------------------------------------------
Vsensep  vop      tiap     0
Vsensen  von      tian     0
Xtia     vdd18  0  tiap  tian  drp  drn  spq_tia
Vct0     ct0      0        {{vdd*tb0}}
Vct1     ct1      0        {{vdd*tb1}}
Vct2     ct2      0        {{vdd*tb2}}
Vct3     ct3      0        {{vdd*tb3}}
Vct4     ct4      0        {{vdd*tb4}}
Xtune    vdd  0  drp  drn  ct0  ct1  ct2  ct3  ct4  spq_ctune
Xxfmr    drp  drn  vdd18  rfout  0  spq_xfmr
Xdet     vdd  0  vbn  vbp  rfout  det  spq_det

* The load is noiseless, so the figure is the modulator's own noise.
Rload    rfout    0        50  noisy=0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Every plate behind an open switch floats, and at ss_cold the operating point
* fell back to a transient one. 10 Gohm from each node to ground lets it
* converge, and moved the -Gm1 current by under 0.1 %.
.option rshunt=1e10

.control
set sqrnoise
op
let gm1_ma = -500*(i(vsensep) + i(vsensen))
print gm1_ma > operating.txt
ac lin 1 {frequency} {frequency}
let rf_gain = mag(v(rfout))
print rf_gain > gain.txt
noise v(rfout) vrf lin 1 {frequency} {frequency} 1
setplot noise1
print all > noise.txt
.endc
"""


def simulate(folder: Path, header: str, cells: str) -> str:
    """Run the deck; a fallback operating point or the KLU solver fails it too."""
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    deck = decks.write(folder, "noise", TITLE, header, core_with_rf_ports(cells), deck_body())
    log = decks.run_all([deck])[0]
    failed = FAILED.search(log)
    if failed:
        raise BenchError(f"ngspice reports {failed[0]!r} on {deck.name}, see its log")
    return log


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_printed(path) -> list[tuple[str, float]]:
    """Every `name = value` line that ngspice's print wrote, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a printed value: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
        pairs.append((match[1], value))
    if not pairs:
        raise MeasureError(f"{path}: no values")
    return pairs


def scalar(path, name: str) -> float:
    values = dict(read_printed(path))
    if name not in values:
        raise MeasureError(f"{path}: no value named {name}")
    return values[name]


def group_densities(pairs: list[tuple[str, float]]) -> dict[str, float]:
    """Output noise density of each group, V^2/Hz, from a `print all` of a noise plot.

    A device's total is the name that its own sources extend with an
    underscore. The totals must add up to onoise_spectrum.
    """
    values = dict(pairs)
    if "onoise_spectrum" not in values:
        raise MeasureError("the noise output holds no onoise_spectrum")
    names = [name for name, _ in pairs if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    totals = sorted({name[:index] for name in names for index, char in enumerate(name)
                     if char == "_" and name[:index] in present})
    if not totals:
        raise MeasureError("the noise output holds no device contributions")
    for name in totals:
        if sum(1 for other, _ in pairs if other == name) > 1:
            raise MeasureError(f"device {name} is listed twice")

    densities = {group: 0.0 for group in GROUPS.values()}
    for name in totals:
        instance = DEVICE_PATH.match(name)
        group = GROUPS.get(instance[1]) if instance else None
        if group is None and values[name] == 0:
            continue
        if group is None:
            raise MeasureError(f"noise from {name} belongs to no group")
        if values[name] < 0:
            raise MeasureError(f"negative noise from {name}: {values[name]}")
        densities[group] += values[name]

    total = values["onoise_spectrum"]
    if not total > 0 or abs(sum(densities.values()) - total) > SUM_TOLERANCE * total:
        raise MeasureError(f"device contributions add up to {sum(densities.values()):.6g}, "
                           f"not to the total of {total:.6g}")
    return densities


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def shaping(params: polefit.Params, f: float) -> float:
    """Power ratio of the filter at f to its value at the carrier.

    The input pole is left out, because the -Gm1 noise enters behind the
    baseband input, and the deck already carries the tank at its frequency.
    """
    loop = replace(params, tau_in=0.0)
    response = polefit.response(loop, [0.0, f])
    if not (abs(response[0]) > 0 and all(map(math.isfinite, abs(response)))):
        raise MeasureError(f"the filter has no finite response at 0 and {f} Hz")
    return float(abs(response[1] / response[0]) ** 2)


def carrier_peak(params: polefit.Params) -> float:
    """rfout peak volts of the 8 MHz tone, 0.2 V peak differential through H."""
    return BB_PEAK * float(abs(polefit.response(params, [F_CARRIER])[0]))


def dbc_hz(density: float, carrier_volts: float) -> float:
    """Noise of density V^2/Hz (rms) against a carrier of peak volts, same load."""
    if not (density > 0 and math.isfinite(density)):
        raise MeasureError(f"noise density {density} V^2/Hz has no dBc/Hz value")
    if not (carrier_volts > 0 and math.isfinite(carrier_volts)):
        raise MeasureError(f"carrier of {carrier_volts} V peak has no power")
    return 10 * math.log10(density / (carrier_volts ** 2 / 2))


def figures(folder: Path, params: polefit.Params) -> dict[str, float]:
    gm1_ma = scalar(folder / "operating.txt", "gm1_ma")
    if not GM1_MA[0] <= gm1_ma <= GM1_MA[1]:
        raise MeasureError(f"-Gm1 current of {gm1_ma:.4g} mA per side is out of range")
    gain = scalar(folder / "gain.txt", "rf_gain")
    if not gain > 0:
        raise MeasureError(f"no gain from the RF node to rfout ({gain})")
    parts = group_densities(read_printed(folder / "noise.txt"))

    shape = shaping(params, OFFSET)
    carrier = carrier_peak(params)
    gm1_bias = parts["gm1_bias"] * shape
    return {
        "dbc_hz":              dbc_hz(gm1_bias + parts["driver"], carrier),
        "gm1_bias_dbc_hz":     dbc_hz(gm1_bias, carrier),
        "driver_dbc_hz":       dbc_hz(parts["driver"], carrier),
        "shaping_db":          10 * math.log10(shape),
        "gm1_unshaped_dbc_hz": dbc_hz(parts["gm1_bias"], carrier),
        "gm1_in_nv_hz":        1e9 * math.sqrt(parts["gm1_bias"]) / gain,
        "rf_gain":             gain,
        "gm1_ma":              gm1_ma,
        "carrier_dbm":         10 * math.log10(carrier ** 2 / 2 / 50 / 1e-3),
    }


def main() -> int:
    try:
        folder, header, cells = decks.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        params = modelparams.pole_params(modelparams.read(ROOT / "model" / f"params_{corner}.txt"))
        simulate(folder, header, cells)
        values = figures(folder, params)
    except (BenchError, MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("noise: estimate from .noise with every switch open, not a periodic noise analysis; "
          "-Gm1 and bias shaped by the model's filter, driver unshaped", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
