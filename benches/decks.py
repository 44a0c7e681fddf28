# ==============================================================================
# decks.py  Deck assembly and ngspice runs for the command benches
# ==============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELL = re.compile(r"^\.include\s+cells/(spq_\w+)\.spice\s*$", re.I)
MISMATCH = re.compile(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", re.M)
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small")
DIFFUSION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class BenchError(Exception):
    """A simulation or file fault that stops the run."""


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------
def body(deck: str, cells: str = "") -> str:
    """A bench deck without its title line and end card, includes made absolute.

    A leaf cell that the run's own netlist defines is dropped from the includes,
    so the netlist's view of it (the extracted core, say) is the one simulated.
    """
    path = ROOT / "benches" / deck
    if not path.is_file():
        raise BenchError(f"no deck {path.name}")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cells)}
    kept = []
    for line in path.read_text().splitlines()[1:]:
        leaf = LEAF_CELL.match(line)
        if line.strip().lower() == ".end" or (leaf and leaf[1].lower() in defined):
            continue
        kept.append(re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m[1]}", line))
    return "\n".join(kept)


def subckt(cells: str, name: str) -> re.Match:
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
    if found is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return found


# ------------------------------------------------------------------------------
# Parallel fingers
# ------------------------------------------------------------------------------
def number(text: str) -> float:
    text = text.lower()
    try:
        value = float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not finite: {text!r}")
    return value


def merge_fingers(cells: str, name: str = "spq_fmod") -> str:
    """The netlist with parallel MOS fingers of one subcircuit as one device of multiplicity m.

    Magic extracts each finger of a multi-finger transistor as a device of its
    own. Fingers with the same model, size and four nets (drain and source in
    either order) carry the same current, so one device with m fingers and their
    mean junction areas and perimeters is the same circuit in a third of the
    evaluations. A mismatch run must not be merged, since copies made with m
    share one draw.
    """
    found = subckt(cells, name)
    lines = found[0].splitlines()
    kept, groups = [lines[0]], {}
    for line in lines[1:]:
        fields = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if not (fields and fields[0][0] in "Xx" and len(fields) > 5
                and fields[5].lower().startswith("sg13_") and fields[5].lower().endswith("mos")
                and not any(field.lower().startswith("m=") for field in fields[6:])):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = {}
        for field in fields[6:]:
            key, sep, value = field.partition("=")
            if not sep or key.lower() in params:
                raise BenchError(f"device line not understood: {line.strip()!r}")
            params[key.lower()] = value
        if drain > source:
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                if one in params or other in params:
                    params[one], params[other] = params.get(other, "0"), params.get(one, "0")
        junction = {key: number(params.pop(key, "0")) for key in DIFFUSION}
        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
        groups.setdefault(key, []).append(junction)

    devices = []
    for index, (key, fingers) in enumerate(groups.items()):
        drain, gate, source, bulk, model, params = key
        size = " ".join(f"{name}={value}" for name, value in params)
        mean = " ".join(f"{name}={sum(f[name] for f in fingers) / len(fingers):.9g}"
                        for name in DIFFUSION)
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {size} {mean} "
                       f"m={len(fingers)}")
    merged = "\n".join(kept[:1] + devices + kept[1:])
    return cells[:found.start()] + merged + cells[found.end():]


def nominal_only(header: str) -> None:
    if MISMATCH.search(header):
        raise BenchError("the header names a mismatch section, so fingers must not be merged")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def write(folder: Path, name: str, title: str, header: str, cells: str, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n{header}\n{cells}\n{text}\n.end\n")
    return deck


def start(deck: Path) -> subprocess.Popen:
    with deck.with_suffix(".log").open("w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(deck: Path, process: subprocess.Popen) -> str:
    code = process.wait()
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace")
    if code != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return text


def run_all(decks: list[Path]) -> list[str]:
    """Run decks side by side, one ngspice thread each, and return their logs."""
    processes = [start(deck) for deck in decks]
    errors, logs = [], []
    for deck, process in zip(decks, processes):
        try:
            logs.append(finish(deck, process))
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))
    return logs


def run_merged(folder: Path, name: str, deck: str, header: str, cells: str) -> tuple[Path, str]:
    """One bench deck on the netlist with the core's fingers merged: the run's deck and log."""
    nominal_only(header)
    path = ROOT / "benches" / deck
    if not path.is_file():
        raise BenchError(f"no deck {path.name}")
    title = path.read_text().splitlines()[0]
    run = write(folder, name, title, header, merge_fingers(cells), body(deck, cells))
    return run, run_all([run])[0]


def environment() -> tuple[Path, str, str]:
    """The run folder, header and netlist that signoff hands a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        raise BenchError(f"signoff's run folder, header or netlist is missing: {error}") from None
    return folder, header, cells
