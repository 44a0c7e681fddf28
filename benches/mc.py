#!/usr/bin/env python3
# ==============================================================================
# mc.py  Mismatch sample against its own nominal, step fit
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from benches.step_post import figure_lines, fit_record  # noqa: E402

Q_MAX = 1.5
GAIN_SPREAD_DB = 1.5
DROOP_MAX_DB = 4.0
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.M)
LEAF_CELL = re.compile(r"^\.include\s+cells/spq_\w+\.spice\s*$", re.I)
CORE = re.compile(r"^\.subckt\s+spq_fmod\b.*?^\.ends\b[^\n]*", re.M | re.S | re.I)

# Wire loads of the drawn core, from its capacitance extraction (fF to vss)
CORE_WIRES = {
    "vip": 83, "vin": 83, "vop": 243, "von": 243, "tapp": 278, "tapn": 278,
    "czp1": 74, "czp2": 74, "czp3": 74, "czp4": 74, "czn1": 74, "czn2": 74, "czn3": 74, "czn4": 74,
    "l1": 104, "l2": 104, "l3": 104, "l4": 104,
}


class BenchError(Exception):
    """A simulation or file fault that stops the run."""


def nominal_header(text: str) -> str:
    """The sample's header with every mismatch library section swapped for its nominal one."""
    swapped, count = MISMATCH.subn(r"\1", text)
    if count == 0:
        raise BenchError("the header names no mismatch section, so no nominal can be made")
    return swapped


def step_body() -> str:
    """The step bench without its title line, end card and leaf cells, includes made absolute.

    The leaf cells come from the sample's own netlist instead.
    """
    lines = (ROOT / "benches" / "step.sp").read_text().splitlines()[1:]
    body = [line for line in lines
            if line.strip().lower() != ".end" and not LEAF_CELL.match(line)]
    return "\n".join(re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m[1]}", line)
                     for line in body)


def schematic_core(cells: str) -> str:
    """The netlist with the core's schematic and its estimated wire loads in place of its layout.

    The specification holds the mismatch run on the schematic, and an extracted
    core takes about four times as long to simulate.
    """
    schematic = CORE.search((ROOT / "cells" / "spq_fmod.spice").read_text())
    if schematic is None or CORE.search(cells) is None:
        raise BenchError("spq_fmod is missing from its schematic or from the sample's netlist")
    body, end = schematic[0].rsplit("\n", 1)
    wires = "\n".join(f"XW{net} {net} vss cparasitic c={value}f" for net, value in CORE_WIRES.items())
    return CORE.sub(lambda _: f"{body}\n{wires}\n{end}", cells, count=1)


def simulate(folder: Path, header: str, cells: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "step.sp"
    deck.write_text(f"* mismatch step run\n{header}\n{cells}\n{step_body()}\n.end\n")
    log = folder / "step.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", text):
        raise BenchError(f"ngspice failed in {folder}, see {log}")
    return folder / "step.txt"


def keeps(sample, nominal) -> bool:
    return (sample.ok and sample.q < Q_MAX
            and abs(sample.gain_db - nominal.gain_db) <= GAIN_SPREAD_DB
            and abs(sample.droop_db) <= DROOP_MAX_DB)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        cells = schematic_core(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        nominal = fit_record(simulate(folder / "nominal", nominal_header(header), cells))
        if not nominal.ok:
            raise BenchError(f"the nominal run admits no stable fit (rms error {nominal.rms_error:.3g})")
        sample = fit_record(simulate(folder / "sample", header, cells))
    except (BenchError, MeasureError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    print(f"keeps = {int(keeps(sample, nominal))}")
    print(f"fit_ok = {int(sample.ok)}")
    print(f"fit_error_pct = {100 * sample.rms_error:.3g}")
    if sample.ok:
        print("\n".join(figure_lines(sample)))
    print("\n".join(figure_lines(nominal, "_nom")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
