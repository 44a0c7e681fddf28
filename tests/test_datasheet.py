# ==============================================================================
# test_datasheet.py  Datasheet table from a run's values
# ==============================================================================
from pathlib import Path

import pytest

from scripts import datasheet
from scripts.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = "tests/cases/datasheet.toml"
VALUES = (CASES / "datasheet_values.csv").read_text()
EXTRACTED_CELLS = "* The cells of bench tx\n* spq_fmod, extracted by Magic\n* spq_bias\n"
SCHEMATIC_CELLS = "* The cells of bench noise\n* spq_fmod\n* spq_bias\n"


def make_run(folder: Path, values: str = VALUES) -> Path:
    """A run folder with values.csv and the cells that each bench was given."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    benches = {("tx", corner): EXTRACTED_CELLS for corner in ("tt", "ss_cold", "ff_hot")}
    benches.update({("mc", "ss_cold_sample_1"): EXTRACTED_CELLS,
                    ("mc", "ss_cold_sample_2"): EXTRACTED_CELLS,
                    ("noise", "tt"): SCHEMATIC_CELLS, ("noise", "ss_cold"): SCHEMATIC_CELLS})
    for (bench, name), cells in benches.items():
        (folder / "spec" / bench / name).mkdir(parents=True)
        (folder / "spec" / bench / name / "cells.spice").write_text(cells)
    return folder


def build(run: Path):
    corners, rows = datasheet.load_config(CONFIG)
    names = [corner["name"] for corner in corners]
    values = datasheet.read_values(run / "spec" / "values.csv", rows, names)
    return corners, rows, datasheet.entries(rows, values, run)


def find(table, row, corner):
    found = [entry for entry in table if entry.row.name == row and entry.corner == corner]
    assert len(found) == 1
    return found[0]


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def test_included_rows_come_first():
    corners, rows = datasheet.load_config(CONFIG)
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold", "ff_hot"]
    assert [row.name for row in rows] == ["pout", "power", "yield", "noise", "balance", "flat"]
    assert rows[1].corners == ["tt"] and rows[0].corners == ["tt", "ss_cold", "ff_hot"]


def test_missing_configuration_fails():
    with pytest.raises(DatasheetError):
        datasheet.load_config("tests/cases/no_such.toml")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# row, corner, value, margin, tag, status
KNOWN = [
    ("pout",    "tt",      -1.5,   0.5,   "extracted", "met"),
    ("pout",    "ss_cold", -6.25,  -4.25, "extracted", "missed"),
    ("pout",    "ff_hot",  -1.0,   1.0,   "extracted", "met"),
    ("power",   "tt",      61.5,   -1.5,  "extracted", "missed"),
    ("yield",   "ss_cold", 0.75,   -0.2,  "schematic", "missed"),
    ("noise",   "tt",      -164.0, 14.0,  "schematic", "met, stretch"),
    ("noise",   "ss_cold", -149.0, -1.0,  "schematic", "missed, stretch"),
    ("balance", "tt",      0.25,   0.75,  "extracted", "met"),
    ("balance", "ss_cold", -1.5,   -0.5,  "extracted", "missed"),
    ("balance", "ff_hot",  1.5,    -0.5,  "extracted", "missed"),
    ("flat",    "tt",      -0.9,   2.1,   "model",     "met"),
]


@pytest.mark.parametrize("row, corner, value, margin, tag, status", KNOWN)
def test_known_table(tmp_path, row, corner, value, margin, tag, status):
    _, _, table = build(make_run(tmp_path))
    entry = find(table, row, corner)
    assert entry.value == pytest.approx(value)
    assert entry.margin == pytest.approx(margin)
    assert entry.tag == tag
    assert datasheet.status(entry) == status


def test_every_corner_of_every_row(tmp_path):
    _, _, table = build(make_run(tmp_path))
    assert len(table) == 3 + 1 + 1 + 3 + 3 + 3
    assert find(table, "yield", "ss_cold").note == "mean of 20 samples"


@pytest.mark.parametrize("row, corner", [("noise", "ff_hot"), ("flat", "ss_cold"),
                                         ("flat", "ff_hot")])
def test_missing_corner_is_not_run(tmp_path, row, corner):
    _, _, table = build(make_run(tmp_path))
    entry = find(table, row, corner)
    assert entry.value is None and entry.margin is None
    assert datasheet.status(entry).startswith("not run")
    lines = datasheet.table_lines(entry)
    assert lines[2:6] == ["     - no figure", f"     - {datasheet.limit_text(entry.row)}",
                          "     - none", "     - none"]


@pytest.mark.parametrize("minimum, maximum, value, expected", [
    (-2.0, None, -1.0, 1.0), (-2.0, None, -3.0, -1.0),
    (None, 60.0, 50.0, 10.0), (None, 60.0, 70.0, -10.0),
    (-1.0, 1.0, 0.5, 0.5), (-1.0, 1.0, -0.5, 0.5), (-1.0, 1.0, 2.0, -1.0), (-1.0, 1.0, -2.0, -1.0),
])
def test_margin_sign(minimum, maximum, value, expected):
    row = datasheet.Row("r", "", "b", "dB", minimum, maximum, ["tt"], False)
    assert datasheet.margin(row, value) == pytest.approx(expected)


def test_limit_text():
    row = datasheet.Row("r", "", "b", "dB", -1.0, 1.0, ["tt"], False)
    assert datasheet.limit_text(row) == "-1 to 1 dB"
    row.maximum = None
    assert datasheet.limit_text(row) == "at least -1 dB"
    row.minimum, row.maximum, row.unit = None, 60.0, ""
    assert datasheet.limit_text(row) == "at most 60"


# ------------------------------------------------------------------------------
# Garbled and inconsistent values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [
    ("pout,tt,-1.5,dBm,schematic", "pout,tt,-1.5,dBm"),
    ("pout,tt,-1.5,dBm,schematic", "pout,tt,-1.5 dBm,dBm,schematic"),
    ("pout,tt,-1.5,dBm,schematic", "pout,tt,nan,dBm,schematic"),
    ("pout,tt,-1.5,dBm,schematic", "pout,tt,-1.5,dB,schematic"),
    ("pout,tt,-1.5,dBm,schematic", "pout,typical,-1.5,dBm,schematic"),
    ("pout,tt,-1.5,dBm,schematic", "pout_8m,tt,-1.5,dBm,schematic"),
    ("pout,ff_hot,-1.0,dBm,schematic", "pout,tt,-1.0,dBm,schematic"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist"),
])
def test_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        build(make_run(tmp_path, VALUES.replace(old, new)))


def test_value_outside_its_corners_fails(tmp_path):
    with pytest.raises(DatasheetError):
        build(make_run(tmp_path, VALUES + "power,ss_cold,40.0,mW,schematic\n"))


def test_header_alone_fails(tmp_path):
    with pytest.raises(DatasheetError):
        build(make_run(tmp_path, VALUES.splitlines()[0] + "\n"))


def test_missing_values_fail(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError):
        build(run)


def test_value_without_bench_folder_fails(tmp_path):
    run = make_run(tmp_path)
    for file in (run / "spec" / "noise" / "ss_cold").iterdir():
        file.unlink()
    (run / "spec" / "noise" / "ss_cold").rmdir()
    with pytest.raises(DatasheetError):
        build(run)


# ------------------------------------------------------------------------------
# Document and plots
# ------------------------------------------------------------------------------
def test_render_says_generated_and_from_what(tmp_path):
    corners, rows, table = build(make_run(tmp_path))
    text = datasheet.render(corners, rows, table, "build/signoff/spoquad/spec/values.csv",
                            "7e84576-dirty", {"A plot": "Text of the plot."})
    assert text.startswith(".. Generated by scripts/datasheet.py")
    assert "build/signoff/spoquad/spec/values.csv" in text and "7e84576-dirty" in text
    assert "3 of its 14 entries have no figure" in text
    assert "5.1 A plot" in text


def test_step_plot_needs_step_rows(tmp_path):
    _, _, table = build(make_run(tmp_path))
    with pytest.raises(DatasheetError):
        datasheet.step_plot(tmp_path, table, tmp_path / "step.png")


def test_detector_plot_needs_its_record(tmp_path):
    run = make_run(tmp_path)
    row = datasheet.Row("det_delta", "", "det", "dB", 10.0, None, ["tt"], False)
    (run / "spec" / "det" / "tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="wrdata det.txt"):
        datasheet.detector_plot(run, [datasheet.Entry(row, "tt", "", 15.0, "schematic")],
                                tmp_path / "det.png")


def test_model_curve_needs_its_parameter_file(tmp_path):
    _, _, table = build(make_run(tmp_path))
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.output_plot(tmp_path, table, ["tt"], tmp_path / "out.png", tmp_path)


def test_lineup_reads_each_stage(tmp_path):
    from tests import test_tx_post
    run = make_run(tmp_path)
    row = datasheet.Row("pout_8m", "", "tx", "dBm", -2.0, None, ["tt"], False)
    test_tx_post.records(run / "spec" / "tx" / "tt", fin=0.12, fin_lower=0.1, vi_lower=0.08)
    text = datasheet.lineup_text(run, [datasheet.Entry(row, "tt", "", 0.0, "extracted")])
    lines = text.splitlines()
    for stage, value in (("input node after R_in (mV)", 120), ("RF node (mV)", 100),
                         ("-Gm1 gate (mV)", 80), ("-Gm1 drain (mV)", 170), ("rfout (mV)", 250)):
        cell = lines[lines.index(f"   * - {stage}") + 1]
        assert float(cell.split("-", 1)[1]) == pytest.approx(value, rel=2e-3)


def test_lineup_needs_tx_rows(tmp_path):
    _, _, table = build(make_run(tmp_path))
    with pytest.raises(DatasheetError, match="no row of the tx bench"):
        datasheet.lineup_text(tmp_path, [entry for entry in table if entry.row.bench != "tx"])


def test_lineup_needs_its_record(tmp_path):
    run = make_run(tmp_path)
    row = datasheet.Row("pout_8m", "", "tx", "dBm", -2.0, None, ["tt"], False)
    with pytest.raises(DatasheetError, match="tx record at tt"):
        datasheet.lineup_text(run, [datasheet.Entry(row, "tt", "", 0.0, "extracted")])
