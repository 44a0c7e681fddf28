#!/usr/bin/env python3
# ==============================================================================
# mc.py  Mismatch sample against its own nominal, step fit
# ==============================================================================
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from benches.decks import BenchError, body, run_all, subckt, write  # noqa: E402
from benches.step_post import figure_lines, fit_record  # noqa: E402

Q_MAX = 1.5
GAIN_SPREAD_DB = 1.5
DROOP_MAX_DB = 4.0
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.M)

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
DEVICE = re.compile(r"^X\S*\s+(.*?)\s+(sg13_\w+|cap_cmim|rppd)\b", re.I)


def nominal_header(text: str) -> str:
    """The sample's header with every mismatch library section swapped for its nominal one."""
    swapped, count = MISMATCH.subn(r"\1", text)
    if count == 0:
        raise BenchError("the header names no mismatch section, so no nominal can be made")
    return swapped


def core_nets(subckt: str) -> set[str]:
    """Ports and device nets of a core subcircuit."""
    lines = subckt.splitlines()
    nets = set(lines[0].split()[2:])
    for line in lines[1:]:
        device = DEVICE.match(line.split(";")[0])
        if device:
            nets.update(device[1].split())
    return nets


def schematic_core(cells: str) -> str:
    """The netlist with the core's schematic and the drawn core's wiring in place of its layout.

    The specification holds the mismatch run on the schematic, and an extracted
    core takes about four times as long to simulate. Every wiring capacitor of
    the extraction is kept. One whose far end is a net that the schematic does
    not name goes to vss, and one between two such nets is dropped.
    """
    schematic = subckt((ROOT / "cells" / "spq_fmod.spice").read_text(), "spq_fmod")
    drawn = subckt(cells, "spq_fmod")
    nets = core_nets(schematic[0])
    wires = []
    for line in drawn[0].splitlines():
        capacitor = CAPACITOR.match(line)
        if not capacitor:
            continue
        ends = [net if net in nets else "vss" for net in capacitor.group(1, 2)]
        if ends[0] != ends[1]:
            wires.append(f"XW{len(wires)} {ends[0]} {ends[1]} cparasitic c={capacitor[3]}")
    if not wires:
        raise BenchError("the netlist holds no wiring capacitors of the drawn core")
    core, end = schematic[0].rsplit("\n", 1)
    return cells[:drawn.start()] + "\n".join([core, *wires, end]) + cells[drawn.end():]


def simulate(folder: Path, header: str, cells: str) -> tuple[Path, Path]:
    """The nominal and the sample step records, one after the other.

    Sign-off already runs one bench per core, so a second run at once would
    only share a core.
    """
    text = body("step.sp", cells)
    nominal = write(folder / "nominal", "step", "nominal step run", nominal_header(header),
                    cells, text)
    sample = write(folder / "sample", "step", "mismatch step run", header, cells, text)
    run_all([nominal])
    run_all([sample])
    return nominal.with_suffix(".txt"), sample.with_suffix(".txt")


def keeps(sample, nominal) -> bool:
    return (sample.ok and sample.q < Q_MAX
            and abs(sample.gain_db - nominal.gain_db) <= GAIN_SPREAD_DB
            and abs(sample.droop_db) <= DROOP_MAX_DB)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    try:
        cells = schematic_core(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        nominal_record, sample_record = simulate(folder, header, cells)
        nominal = fit_record(nominal_record)
        if not nominal.ok:
            raise BenchError(f"the nominal run admits no stable fit (rms error {nominal.rms_error:.3g})")
        sample = fit_record(sample_record)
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
