#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  Datasheet and plots from a sign-off run
# ==============================================================================
"""Write doc/datasheet.rst and its plots from one run of signoff/spoquad.toml.

Every figure comes from the run folder (spec/values.csv and the records that
the benches left there) or from the committed model parameter files. A missing
or garbled input stops the script with a message, and nothing is written.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import step_post, tx_post  # noqa: E402
from measure import MeasureError, envelope, modelparams, polefit, wrdata  # noqa: E402

CONFIG    = "signoff/spoquad.toml"
RUN       = "build/signoff/spoquad"
DOC       = "doc"
DATASHEET = "datasheet.rst"

# The model bench and the sequencer bench around it judge the real-number
# model. The mc bench puts the core's schematic back in place of its layout.
LAYOUT_PNG     = "spq_fmod_layout.png"
MODEL_BENCHES  = ("model", "seqtb")
SCHEMATIC_CORE = ("mc",)
EXTRACTED      = re.compile(r"(?m)^\*\s*spq_fmod, extracted")

COLUMNS      = ["row", "where", "value", "unit", "netlist"]
BB_PEAK      = 0.2
LOAD_OHM     = 50.0
SWEEP_MHZ    = 60.0
DET_RECORD   = ["det", "vth", "flag"]
DET_EDGES_NS = (150, 450, 750)

DESCRIPTION = """\
Spoquad is the transmit modulator and driver of a SAW-less 5G-NR FDD radio on
IHP SG13G2. At its three sign-off corners, tt, ss_cold and ff_hot, it
delivers -2 dBm or more into 50 ohm at 1448.5 MHz, the n74 uplink centre, with
its skirt meant to fall 15 dB 48 MHz away, in the receive band.
A 4-path passive upmixer with an isolated baseband input drives an NMOS -Gm1
pair that is wrapped by N-path switched-capacitor negative feedback and
parallel positive feedback. The complex pole pair that results widens the
passband and steepens the skirt. A thick-oxide common-gate TIA on the 1.8 V
rail drives a lumped 1.4:1 transformer, tuned by a 5-bit capacitor bank, and
an RMS detector with a comparator flags the output level in test mode."""

DIAGRAM = r"""
 bbip bbin bbqp bbqn                                     vdd18 (centre tap)
   |    |    |    |                                            |
 [R_in C_in, SW_B C_B x8]--[SW_1 x8]--vi--C_c--[-Gm1]--vo--[hv CG TIA]--drp/drn--[xfmr 1.4:1]--rfout--50 ohm
                                      |  \            /  |                |                       |
                                      |   +---C_1---+    |           [ctune 5 b]             [det]--[cmp]--flag
                                      +-[SW_LB, C_F]-----+                                              |
                                      +-[SW_Z, C_R, SW_R, C_Z]--tap = A_Z vo (own side), trim0 trim1   vth
 lo1..lo4 --[lobuf x4]-- every switch gate          [bias]-- vbn, vbp      trim2: LO width, C_1, bias at ss
"""

TAGS = {
    "extracted": "the bench simulated the extracted netlist of the drawn core spq_fmod "
                 "(capacitance only), with every other block as its schematic",
    "schematic": "the bench simulated schematics only",
    "model":     "the figure comes from the real-number model",
    "logic":     "the bench ran the sequencer logic alone, with no analog block",
}


class DatasheetError(Exception):
    """An input the datasheet cannot be written from."""


@dataclass
class Row:
    name:    str
    about:   str
    bench:   str
    unit:    str
    minimum: float | None
    maximum: float | None
    corners: list[str]
    stretch: bool


@dataclass
class Entry:
    row:    Row
    corner: str
    note:   str
    value:  float | None
    tag:    str | None

    @property
    def margin(self) -> float | None:
        return None if self.value is None else margin(self.row, self.value)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path, root: Path = ROOT) -> tuple[list[dict], list[Row]]:
    """Corners and rows of a configuration, its included files first."""
    tables = []

    def visit(file: Path, seen: tuple):
        if file in seen:
            raise DatasheetError(f"{file}: included twice")
        if not file.is_file():
            raise DatasheetError(f"{file}: no such configuration")
        try:
            table = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(root / include, seen + (file,))
        tables.append(table)

    visit(root / path if not Path(path).is_absolute() else Path(path), ())
    corners = [corner for table in tables for corner in table.get("corner", [])]
    names = [corner["name"] for corner in corners]
    if not names or len(set(names)) != len(names):
        raise DatasheetError(f"corners missing or repeated: {names}")

    rows = []
    for spec in (spec for table in tables for spec in table.get("spec", [])):
        if "." not in spec.get("figure", ""):
            raise DatasheetError(f"row {spec.get('name')}: figure is not BENCH.NAME")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']}: no limit")
        unknown = set(spec.get("corners", names)) - set(names)
        if unknown:
            raise DatasheetError(f"row {spec['name']}: unknown corners {sorted(unknown)}")
        rows.append(Row(name=spec["name"], about=spec.get("about", ""),
                        bench=spec["figure"].split(".", 1)[0], unit=spec.get("unit", ""),
                        minimum=spec.get("min"), maximum=spec.get("max"),
                        corners=list(spec.get("corners", names)),
                        stretch=bool(spec.get("stretch", False))))
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError("a row name is repeated")
    return corners, rows


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
def read_values(path, rows: list[Row], corners: list[str]) -> dict[tuple[str, str], float]:
    """Value of each (row, where) of a run's values.csv, checked against the rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff first")
    known = {row.name: row for row in rows}
    values = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(COLUMNS)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        name, where, text, unit, _ = fields
        if name not in known:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
        if corner_of(where) not in corners:
            raise DatasheetError(f"{path}:{number}: corner of {where!r} is not in the "
                                 "configuration")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row has "
                                 f"{known[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: not finite: {text!r}")
        if (name, where) in values:
            raise DatasheetError(f"{path}:{number}: {name} at {where} given twice")
        values[(name, where)] = value
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def corner_of(where: str) -> str:
    return where.split(",", 1)[0].strip()


def margin(row: Row, value: float) -> float:
    """Distance to the nearer limit, positive when the row is met."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides)


def tag(run: Path, bench: str, corner: str) -> str:
    """What the bench simulated at this corner, from the cells that signoff gave it.

    signoff writes schematic in the netlist column of every row of a
    configuration of kind models, so that column is not used.
    """
    if bench in MODEL_BENCHES:
        return "model"
    folders = [folder for folder in sorted((run / "spec" / bench).glob(f"{corner}*"))
               if folder.is_dir()
               and (folder.name == corner or folder.name.startswith(corner + "_"))]
    if not folders:
        raise DatasheetError(f"{run}: no folder of bench {bench} at {corner}")
    cells = [folder / "cells.spice" for folder in folders if (folder / "cells.spice").is_file()]
    if not cells:
        return "logic"
    drawn = {bool(EXTRACTED.search(file.read_text(errors="replace"))) for file in cells}
    if len(drawn) > 1:
        raise DatasheetError(f"{run}: bench {bench} at {corner} ran both views of spq_fmod")
    return "extracted" if drawn.pop() and bench not in SCHEMATIC_CORE else "schematic"


def entries(rows: list[Row], values: dict, run: Path) -> list[Entry]:
    """One entry for each value of a row, and one for each of its corners without any."""
    table = []
    for row in rows:
        for corner in row.corners:
            found = sorted(where for name, where in values if name == row.name
                           and corner_of(where) == corner)
            for where in found:
                note = where.split(",", 1)[1].strip() if "," in where else ""
                table.append(Entry(row, corner, note, values[(row.name, where)],
                                   tag(run, row.bench, corner)))
            if not found:
                table.append(Entry(row, corner, "", None, None))
    for name, where in values:
        row = next(row for row in rows if row.name == name)
        if corner_of(where) not in row.corners:
            raise DatasheetError(f"row {name} has a value at {where}, outside its corners")
    return table


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
def number(value: float) -> str:
    return f"{value:.4g}"


def with_unit(text: str, unit: str) -> str:
    return f"{text} {unit}" if unit else text


def limit_text(row: Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return with_unit(f"{number(row.minimum)} to {number(row.maximum)}", row.unit)
    if row.minimum is not None:
        return with_unit(f"at least {number(row.minimum)}", row.unit)
    return with_unit(f"at most {number(row.maximum)}", row.unit)


def status(entry: Entry) -> str:
    if entry.value is None:
        text = "not run"
    else:
        text = "met" if entry.margin >= 0 else "missed"
    return f"{text}, stretch" if entry.row.stretch else text


def table_lines(entry: Entry) -> list[str]:
    corner = f"{entry.corner} ({entry.note})" if entry.note else entry.corner
    if entry.value is None:
        cells = [entry.row.name, corner, "no figure", limit_text(entry.row), "none", "none",
                 status(entry)]
    else:
        cells = [entry.row.name, corner, with_unit(number(entry.value), entry.row.unit),
                 limit_text(entry.row), with_unit(f"{entry.margin:+.4g}", entry.row.unit),
                 entry.tag, status(entry)]
    return [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]


def list_table(header: list[str], widths: list[int], body: list[str]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", "",
             f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    return lines + body + [""]


def section(title: str, mark: str = "-") -> list[str]:
    return [title, mark * len(title), ""]


def render(corners: list[dict], rows: list[Row], table: list[Entry], source: str, commit: str,
           plots: dict[str, str]) -> str:
    lines = [f".. Generated by scripts/datasheet.py (make datasheet) from {source}. Do not edit.",
             "", "=" * 17, "Spoquad datasheet", "=" * 17, ""]

    lines += section("1. Description") + DESCRIPTION.splitlines() + [""]
    lines += section("2. Block diagram")
    lines += ["The blocks and their signals are shown below.", "", "::", ""]
    lines += ["   " + line if line else "" for line in DIAGRAM.strip("\n").splitlines()] + [""]

    lines += section("3. Run")
    lines += [f"This datasheet is generated by scripts/datasheet.py from the sign-off run "
              f"whose values are in {source}, at commit {commit} (git describe at generation "
              f"time). Its corners are listed below.", ""]
    body = []
    for corner in corners:
        parameters = corner.get("params", {})
        passives = corner.get("res", "typical")
        cells = [corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
                 f"{parameters['vdd18']} V" if "vdd18" in parameters else "none",
                 f"{corner.get('temp', '')} C", passives]
        body += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    lines += list_table(["Corner", "Process", "Core supply", "Driver supply", "Temperature",
                         "Passives"], [14, 10, 12, 12, 12, 10], body)

    lines += section("4. Results")
    lines += ["Each row of the specification is described in the table below."]
    lines += [""] + list_table(["Row", "Description", "Limit"], [16, 60, 24],
                               [line for row in rows for line in
                                [f"   * - {row.name}", f"     - {row.about or 'none'}",
                                 f"     - {limit_text(row)}"]])
    lines += ["The tag of each figure says what the bench simulated:", ""]
    lines += [f"- {name}: {TAGS[name]}." for name in TAGS] + [""]
    missing = sum(1 for entry in table if entry.value is None)
    lines += [f"The table below gives every row at each of its corners, with the margin to the "
              f"nearer limit (positive when met). {missing} of its {len(table)} entries have no "
              f"figure in this run and are marked not run.", ""]
    lines += list_table(["Row", "Corner", "Value", "Limit", "Margin", "Tag", "Status"],
                        [16, 18, 14, 18, 12, 10, 12],
                        [line for entry in table for line in table_lines(entry)])

    lines += section("5. Plots")
    for index, (title, text) in enumerate(plots.items(), start=1):
        lines += section(f"5.{index} {title}", "~") + text.splitlines() + [""]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)


def bench_corners(table: list[Entry], bench: str) -> list[str]:
    """Corners at which the run holds a value of a row of this bench, in order."""
    seen = []
    for entry in table:
        if entry.row.bench == bench and entry.value is not None and entry.corner not in seen:
            seen.append(entry.corner)
    return seen


def model_params(corner: str, root: Path) -> polefit.Params:
    path = root / "model" / f"params_{corner}.txt"
    try:
        return modelparams.pole_params(modelparams.read(path))
    except MeasureError as error:
        raise DatasheetError(f"model curve at {corner}: {error}; run make model") from None


def tx_figures(run: Path, corner: str) -> dict[str, float]:
    """Figures of the run's tx records at one corner."""
    try:
        return tx_post.figures(run / "spec" / "tx" / corner)
    except MeasureError as error:
        raise DatasheetError(f"tx record at {corner}: {error}") from None


def output_plot(run: Path, table: list[Entry], corners: list[str], path: Path,
                root: Path) -> str:
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    frequency = np.linspace(-SWEEP_MHZ, SWEEP_MHZ, 481)
    measured = bench_corners(table, "tx")
    for index, corner in enumerate(corners):
        colour = f"C{index}"
        response = np.abs(polefit.response(model_params(corner, root), frequency * 1e6))
        power = 10 * np.log10((BB_PEAK * response) ** 2 / 2 / LOAD_OHM / 1e-3)
        axes.plot(frequency, power, color=colour, label=f"{corner}, model")
        if corner in measured:
            values = tx_figures(run, corner)
            axes.plot([8, -8, 48], [values["pout8_upper_dbm"], values["pout8_lower_dbm"],
                                    values["pout48_dbm"]], "o", color=colour,
                      label=f"{corner}, transistors")
    axes.set_xlabel("baseband tone (MHz), negative for the lower sideband")
    axes.set_ylabel("rfout power (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)

    points = (f"The points are the transistor records of the tx bench at {', '.join(measured)}."
              if measured else "The run left no tx record, so the plot holds the model alone.")
    return (f"The output power of a 0.2 V peak differential tone is plotted below against its "
            f"baseband frequency. The curves are the model, from model/params_<corner>.txt. "
            f"{points}\n\n.. figure:: {path.name}\n   :width: 90%\n")


def lineup_text(run: Path, table: list[Entry]) -> str:
    """Table of each stage's amplitude at 8 MHz, pin to rfout, from the tx records."""
    measured = bench_corners(table, "tx")
    if not measured:
        raise DatasheetError(f"{run}: the run holds no row of the tx bench, so there is no "
                             "line-up")
    stages = [("input node after R_in (mV)", lambda v: v["fin_mv"]),
              ("RF node (mV)", lambda v: v["vi_mv"]),
              ("-Gm1 gate (mV)", lambda v: v["vi_mv"] * v["gate_ratio"]),
              ("-Gm1 drain (mV)", lambda v: v["vi_mv"] * v["gate_ratio"] * v["gain_a"]),
              ("rfout (mV)", lambda v: v["rfout_mv"]),
              ("input node, lower sideband (mV)", lambda v: v["fin_lower_mv"]),
              ("RF node, lower sideband (mV)", lambda v: v["vi_lower_mv"]),
              ("net loss per path, upper and lower (mS)",
               lambda v: f"{v['loss_upper_ms']:.3f}, {v['loss_lower_ms']:.3f}"),
              ("skirt from the input node (dB)", lambda v: v["core_skirt_db"])]
    figures = {corner: tx_figures(run, corner) for corner in measured}
    body = []
    for name, value in stages:
        cells = [value(figures[corner]) for corner in measured]
        body += [f"   * - {name}"] + [f"     - {cell if isinstance(cell, str) else f'{cell:.4g}'}"
                                      for cell in cells]
    return "\n".join(
        [f"The upper 8 MHz record of the tx bench gives the amplitude of each stage below, "
         f"at {', '.join(measured)}. Each pin is driven with 100 mV peak through 50 ohm around a "
         f"0.15 V common mode, so the pair carries 200 mV peak differential, and every bench that "
         f"drives the pins was run at that level. Runs of the same stimulus at a 0 V common mode "
         f"fail -2 dBm on the weaker sideband at ss_cold and 15 dB of skirt at ss_cold and "
         f"ff_hot. The stages are read on the P side.", ""]
        + list_table(["Stage"] + measured, [40] + [15] * len(measured), body))


def step_plot(run: Path, table: list[Entry], path: Path) -> str:
    measured = bench_corners(table, "step")
    if not measured:
        raise DatasheetError(f"{run}: the run holds no row of the step bench, so there is "
                             "no step envelope to plot")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    notes = []
    for index, corner in enumerate(measured):
        record = run / "spec" / "step" / corner / "step.txt"
        try:
            data = wrdata.read(record, step_post.RECORD)
            time, env = envelope.demodulate(*data["rfout"], step_post.F_LO)
            fit = step_post.fit_record(record, data)
        except MeasureError as error:
            raise DatasheetError(f"step record at {corner}: {error}") from None
        before = time < step_post.T_STEP
        offset = np.mean(env[before][-max(1, np.count_nonzero(before) // 10):])
        after = time >= step_post.T_STEP
        elapsed = time[after] - step_post.T_STEP
        axes.plot(1e9 * elapsed, np.abs(env[after] - offset), color=f"C{index}",
                  label=f"{corner}, envelope")
        if fit.ok:
            model = step_post.V_STEP * fit.phase * polefit.step_response(fit.params,
                                                                         elapsed - fit.delay)
            axes.plot(1e9 * elapsed, np.abs(model), "--", color=f"C{index}",
                      label=f"{corner}, fit")
            notes.append(f"{corner}: Q {fit.q:.3g}, f_n {fit.fn_mhz:.3g} MHz, "
                         f"rms error {100 * fit.rms_error:.2g} %")
        else:
            notes.append(f"{corner}: no stable fit (rms error {fit.rms_error:.3g})")
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("rfout envelope change (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)
    return ("The envelope of rfout after a 0.2 V differential step on I is plotted below with "
            "the pole fit of measure/polefit.py, from the step record of each corner "
            "(spec/step/<corner>/step.txt):\n\n" + "\n".join(f"- {note}" for note in notes)
            + f"\n\n.. figure:: {path.name}\n   :width: 90%\n")


def detector_plot(run: Path, table: list[Entry], path: Path) -> str:
    measured = bench_corners(table, "det")
    if not measured:
        raise DatasheetError(f"{run}: the run holds no row of the det bench")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    flags = axes.twinx()
    for index, corner in enumerate(measured):
        record = run / "spec" / "det" / corner / "det.txt"
        if not record.is_file():
            raise DatasheetError(f"{record} is missing: the det bench must write it with "
                                 "`wrdata det.txt v(det) v(vth) v(flag)` after its tran")
        try:
            data = wrdata.read(record, DET_RECORD)
        except MeasureError as error:
            raise DatasheetError(f"det record at {corner}: {error}") from None
        time, det = data["det"]
        stride = max(1, time.size // 2000)
        axes.plot(1e9 * time[::stride], 1e3 * det[::stride], color=f"C{index}",
                  label=f"{corner}, det")
        axes.plot(1e9 * data["vth"][0][::stride], 1e3 * data["vth"][1][::stride], ":",
                  color=f"C{index}", label=f"{corner}, vth")
        flags.plot(1e9 * data["flag"][0][::stride], data["flag"][1][::stride], "--",
                   color=f"C{index}", linewidth=0.8, alpha=0.6)
    for edge in DET_EDGES_NS:
        axes.axvline(edge, color="0.6", linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("detector output (mV)")
    flags.set_ylabel("flag, dashed (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)
    return ("The detector output, the comparator threshold and the flag are plotted below from "
            "the det record of each corner (spec/det/<corner>/det.txt). The port is idle to "
            "150 ns, at -17 dBm to 450 ns and at -2 dBm to 750 ns, then idle again.\n\n"
            f".. figure:: {path.name}\n   :width: 90%\n")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def describe(root: Path) -> str:
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                              capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git describe: {error}") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def layout_text(doc: Path) -> str:
    """The layout plot that `make png` renders from the drawn core."""
    path = doc / LAYOUT_PNG
    if not path.is_file():
        raise DatasheetError(f"no {path.name} in {doc}; run make png")
    return ("The drawn core spq_fmod, as layout/spq_fmod.py draws it and `make png` "
            "renders it from build/gds/spq_fmod.gds.\n\n"
            f".. figure:: {path.name}\n   :width: 90%\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=RUN, help="signoff output folder (default %(default)s)")
    parser.add_argument("--config", default=CONFIG, help="configuration (default %(default)s)")
    parser.add_argument("--doc", default=DOC, help="folder for the datasheet and its plots")
    arguments = parser.parse_args(argv)

    run = (ROOT / arguments.run).resolve()
    doc = (ROOT / arguments.doc).resolve()
    scratch = Path(tempfile.mkdtemp(prefix="datasheet_"))
    try:
        values_csv = run / "spec" / "values.csv"
        try:
            source = values_csv.relative_to(ROOT.resolve()).as_posix()
        except ValueError:
            raise DatasheetError(f"{values_csv} lies outside the project") from None
        corners, rows = load_config(arguments.config)
        names = [corner["name"] for corner in corners]
        table = entries(rows, read_values(values_csv, rows, names), run)
        commit = describe(ROOT)

        # plots go to a scratch folder first, so a failure leaves doc as it was
        plots = {
            "Line-up at 8 MHz": lineup_text(run, table),
            "Output against baseband frequency":
                output_plot(run, table, names, scratch / "datasheet_output.png", ROOT),
            "Step envelope and pole fit": step_plot(run, table, scratch / "datasheet_step.png"),
            "Detector window": detector_plot(run, table, scratch / "datasheet_detector.png"),
            "Layout of the core": layout_text(doc),
        }
        (scratch / DATASHEET).write_text(render(corners, rows, table, source, commit, plots))
        doc.mkdir(parents=True, exist_ok=True)
        for file in sorted(scratch.iterdir()):
            shutil.copyfile(file, doc / file.name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    print(f"datasheet: wrote {(doc / DATASHEET).relative_to(ROOT.resolve())} from {source} "
          f"at {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
