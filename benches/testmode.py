#!/usr/bin/env python3
# ==============================================================================
# testmode.py  Sequencer on the whole modulator, run and judged
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import decks  # noqa: E402
from benches.decks import BenchError  # noqa: E402
from measure import MeasureError, trace, wrdata  # noqa: E402

DECK = "testmode.sp"
SOURCES = ["benches/testmode_top.sv", "logic/spq_seq.sv"]
TOP = "testmode_top"
VECTORS = ["vdd", "det", "flag", "vth", "sel", "pass_inband", "pass_offset", "done", "rfout"]
READ_AFTER = 3e-9
RF_WINDOW = 50e-9
COSIM_FAILED = re.compile(r"(?i)mismatched xspice|d_cosim failed|output in the past")


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------
def crossings(t, x, level: float) -> np.ndarray:
    """Times at which x crosses level in either direction, linear between samples."""
    above = x > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    share = (level - x[edges]) / (x[edges + 1] - x[edges])
    return t[edges] + share * (t[edges + 1] - t[edges])


def first_rise(t, x, level: float, after: float = -np.inf):
    """First upward crossing of level after a time, or None."""
    above = x > level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    times = [t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i]) for i in edges]
    later = [time for time in times if time > after]
    return later[0] if later else None


def held(t, x, level: float, start: float, sample: float) -> float:
    """How long x has stayed on one side of level at the sample, back to start at most."""
    inside = [time for time in crossings(t, x, level) if start <= time <= sample]
    return sample - (inside[-1] if inside else start)


def figures(record: dict) -> dict[str, float]:
    """Pass bits after done and the analog levels at both sample edges.

    The in-band sample is taken on the edge that raises sel, the offset sample on
    the edge that raises done. The bits are read at the end of the record,
    which must lie at least READ_AFTER past the rise of done.
    """
    if set(record) != set(VECTORS):
        raise MeasureError(f"record holds {sorted(record)}, {VECTORS} expected")
    waves = {name: trace(*record[name], minimum=3)[1] for name in VECTORS}
    t = record["vdd"][0]
    for name in VECTORS:
        if not np.array_equal(record[name][0], t):
            raise MeasureError(f"{name} is sampled at other times than vdd")

    supply = float(np.mean(waves["vdd"]))
    if not supply > 0:
        raise MeasureError(f"supply {supply} V is not positive")
    level = supply / 2

    sel_time = first_rise(t, waves["sel"], level)
    if sel_time is None:
        raise MeasureError("sel never rose, so the sequencer never reached the offset tone or done")
    done_time = first_rise(t, waves["done"], level, after=sel_time)
    if done_time is None:
        raise MeasureError(f"done never rose after sel at {1e9 * sel_time:.1f} ns")
    if t[-1] - done_time < READ_AFTER:
        raise MeasureError(f"the record ends {1e9 * (t[-1] - done_time):.2f} ns after done, "
                           f"before the pass bits are read")
    if not waves["done"][-1] > level:
        raise MeasureError("done fell again before the pass bits were read")

    def at(name, time):
        return float(np.interp(time, t, waves[name]))

    def rf_peak(time):
        window = (t >= time - RF_WINDOW) & (t <= time)
        return float(np.max(np.abs(waves["rfout"][window])))

    pass_inband = int(waves["pass_inband"][-1] > level)
    pass_offset = int(waves["pass_offset"][-1] > level)
    return {
        "passes": pass_inband + pass_offset,
        "pass_inband": pass_inband,
        "pass_offset": pass_offset,
        "sel_ns": 1e9 * sel_time,
        "done_ns": 1e9 * done_time,
        "det_inband_mv": 1e3 * at("det", sel_time),
        "det_offset_mv": 1e3 * at("det", done_time),
        "vth_mv": 1e3 * float(np.mean(waves["vth"])),
        "flag_inband_v": at("flag", sel_time),
        "flag_offset_v": at("flag", done_time),
        "flag_held_inband_ns": 1e9 * held(t, waves["flag"], level, t[0], sel_time),
        "flag_held_offset_ns": 1e9 * held(t, waves["flag"], level, sel_time, done_time),
        "rf_inband_mv": 1e3 * rf_peak(sel_time),
        "rf_offset_mv": 1e3 * rf_peak(done_time),
    }


# ------------------------------------------------------------------------------
# Compile and simulate
# ------------------------------------------------------------------------------
def compile_sequencer(folder: Path) -> None:
    sources = [ROOT / source for source in SOURCES]
    missing = [source.name for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing sources: {missing}")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "compile.log"
    with log.open("w") as out:
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", "testmode.vvp",
                               *map(str, sources)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"iverilog exited with {done.returncode}, see {log}")


def simulate(folder: Path, header: str, cells: str) -> Path:
    """One record on the drawn core with merged fingers; the sequencer runs in the deck's d_cosim."""
    deck, log = decks.run_merged(folder, "testmode", DECK, header, cells)
    if COSIM_FAILED.search(log):
        raise BenchError(f"d_cosim reported a fault, see {deck.with_suffix('.log')}")
    return folder / "testmode.txt"


def main() -> int:
    try:
        folder, header, cells = decks.environment()
        compile_sequencer(folder)
        values = figures(wrdata.read(simulate(folder, header, cells), VECTORS))
    except (BenchError, MeasureError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
