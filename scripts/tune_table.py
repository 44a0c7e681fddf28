#!/usr/bin/env python3
# ==============================================================================
# tune_table.py  Per-corner ctune codes from the tune bench
# ==============================================================================
"""Pick the ctune code of each process corner and write benches/tune_table.inc.

The code chosen is the one whose tank peak lies nearest 1448.5 MHz. Near the
optimum the 1456.5 MHz gain varies by under 0.2 dB over five codes, so its
maximum is a poor pointer, and the peak keeps the tank centred on the carrier.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/spoquad.toml"
TABLE = ROOT / "benches" / "tune_table.inc"
RUNS = ROOT / "build" / "tune_table"

CORNERS = ("tt", "ss_cold", "ff_hot")  # in pcorner order

# Core trims of each corner: the A_Z tap code (bit 0 and bit 1 each add a
# lower unit to the tap, 0.25 and 0.75 pF) and the slow-corner bit, which at ss
# adds mirror units to the core bias, switches in half a unit of C_1 and widens
# the LO pulses. They
# come from step and tx runs of the core at each corner (design notes, section
# 1.21), not from the tune bench.
TRIMS = {"tt": (1, 0), "ss_cold": (0, 1), "ff_hot": (3, 0)}
TEMPERATURES = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}
CODES = 32
CARRIER_MHZ = 1448.5
REACH_MHZ = 20.0

FIGURE = re.compile(r"^\s*(fres|gain)_c(\d+)_(mhz|db)\s*=\s*(\S+)\s*$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP\s*=\s*(\S+)")


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------
def parse(text, corner=None):
    """Peak frequency (MHz) and gain (dB) arrays, one entry per code."""
    if corner is not None:
        seen = {float(match[1]) for match in map(TEMPERATURE.match, text.splitlines()) if match}
        if seen != {TEMPERATURES[corner]}:
            raise ValueError(f"log was simulated at {sorted(seen)} C, not at the {corner} corner")

    values = {"fres": {}, "gain": {}}
    for line in text.splitlines():
        if not re.match(r"^\s*(fres|gain)_c", line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"garbled figure line: {line.strip()!r}")
        kind, code, unit, number = match[1], int(match[2]), match[3], match[4]
        if (kind, unit) not in (("fres", "mhz"), ("gain", "db")):
            raise ValueError(f"unexpected unit in {line.strip()!r}")
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"not finite in {line.strip()!r}")
        if code in values[kind]:
            raise ValueError(f"{kind} of code {code} printed twice")
        values[kind][code] = value

    for kind, table in values.items():
        missing = sorted(set(range(CODES)) - set(table))
        extra = sorted(set(table) - set(range(CODES)))
        if missing or extra:
            raise ValueError(f"{kind}: codes missing {missing}, codes unknown {extra}")
    fres = np.array([values["fres"][code] for code in range(CODES)])
    gain = np.array([values["gain"][code] for code in range(CODES)])
    if np.any(fres <= 0):
        raise ValueError("a peak frequency is not positive")
    return fres, gain


def read_log(path, corner=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no tune log at {path}")
    return parse(path.read_text(errors="replace"), corner)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
def choose(fres, gain):
    """Code with its peak nearest the carrier; the higher gain breaks a tie."""
    fres = np.asarray(fres, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if fres.shape != gain.shape or fres.size == 0:
        raise ValueError("peak and gain tables differ in length or are empty")
    distance = np.abs(fres - CARRIER_MHZ)
    nearest = np.flatnonzero(distance == distance.min())
    code = int(nearest[np.argmax(gain[nearest])])
    if distance[code] > REACH_MHZ:
        raise ValueError(f"no code peaks within {REACH_MHZ} MHz of {CARRIER_MHZ} MHz "
                         f"(nearest {fres[code]} MHz at code {code})")
    return code


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def render(rows):
    """Text of the include file from (corner, code, fres, gain) rows in pcorner order."""
    if len(rows) != len(CORNERS):
        raise ValueError("one row per corner is needed")
    codes = [row[1] for row in rows]
    lines = [
        "* Generated by scripts/tune_table.py from the tune bench. Do not edit.",
        "* " + "=" * 78,
        "* tune_table.inc  ctune code and core trims for each process corner",
        "* " + "=" * 78,
        "* corner    pcorner  code  peak_mhz  gain_db",
    ]
    for index, (corner, code, fres, gain) in enumerate(rows):
        lines.append(f"* {corner:<9} {index:<8} {code:<5} {fres:<9.1f} {gain:.2f}")
    lines += [
        "",
        f".param tune_code = {{pcorner == 0 ? {codes[0]} : pcorner == 1 ? {codes[1]} : {codes[2]}}}",
    ]
    lines.append(".param tb0 = {tune_code - 2*floor(tune_code/2)}")
    for bit in range(1, 5):
        lines.append(f".param tb{bit} = {{floor(tune_code/{2**bit}) - 2*floor(tune_code/{2**(bit + 1)})}}")

    taps, slow = zip(*(TRIMS[row[0]] for row in rows))
    lines += [
        "",
        "* core trims: A_Z tap code (tz0, tz1) and slow-corner bit (tz2)",
        f".param tap_code = {{pcorner == 0 ? {taps[0]} : pcorner == 1 ? {taps[1]} : {taps[2]}}}",
        ".param tz0 = {tap_code - 2*floor(tap_code/2)}",
        ".param tz1 = {floor(tap_code/2) - 2*floor(tap_code/4)}",
        f".param tz2 = {{pcorner == 0 ? {slow[0]} : pcorner == 1 ? {slow[1]} : {slow[2]}}}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--read", action="store_true",
                        help="read the tune logs of the last run instead of simulating")
    parser.add_argument("--output", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)

    rows = []
    for corner in CORNERS:
        folder = RUNS / corner
        if not arguments.read:
            subprocess.run(["signoff", "sim", CONFIG, "tune", "--corner", corner, "--out", str(folder)],
                           cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
        fres, gain = read_log(folder / "spec" / "tune" / corner / "run.log", corner)
        code = choose(fres, gain)
        rows.append((corner, code, float(fres[code]), float(gain[code])))
        print(f"{corner}: code {code}, peak {fres[code]:.1f} MHz, gain {gain[code]:.2f} dB, "
              f"peaks {fres.min():.1f} to {fres.max():.1f} MHz")

    arguments.output.write_text(render(rows))
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
