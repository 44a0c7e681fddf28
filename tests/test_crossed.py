# ==============================================================================
# test_crossed.py  Crossed-corner table and limit checks
# ==============================================================================
import importlib.util
import tomllib
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "crossed.py"
spec = importlib.util.spec_from_file_location("crossed", SCRIPT)
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

LOG = (HERE / "cases" / "crossed_det.log").read_text()
SIM = (HERE / "cases" / "crossed_det.sim").read_text()
CORNER = "ss_cold_high"
ROWS = [{"name": "det_delta", "figure": "det.delta_db", "min": 10, "unit": "dB"},
        {"name": "det_load", "figure": "det.cin_ff", "max": 50, "unit": "fF"},
        {"name": "power_typ", "figure": "det.power_uw", "max": 1, "corners": ["tt"]}]


def plant(base, log=LOG, sim=SIM, corner=CORNER):
    """One det run as signoff leaves it, under base."""
    folder = base / f"det_{corner}" / "spec" / "det" / corner
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    if sim is not None:
        (base / f"det_{corner}.log").write_text(sim.replace(CORNER, corner))


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def test_known_run(tmp_path):
    plant(tmp_path)
    figures, failure = crossed.run("det", CORNER, False, tmp_path)
    assert failure is None
    assert figures == {"det_idle": [1.065283e-02], "det_top": [8.188248e-01], "delta_db": [14.519963168],
                       "flags_ok": [2.0], "cin_ff": [20.657852705]}


@pytest.mark.parametrize("bad", ["delta_db = 1.45x01", "delta_db = nan", "delta_db =",
                                 "meas tran det_lo avg v(det) from=3.5e-07 to=4.5e-07 failed!",
                                 "Error: measure  det_lo  (AVG) : no such vector"])
def test_garbled_log_fails(tmp_path, bad):
    plant(tmp_path, log=LOG.replace("delta_db = 1.4519963168e+01", bad))
    figures, failure = crossed.run("det", CORNER, False, tmp_path)
    assert figures is None and failure


@pytest.mark.parametrize("log, sim, reason", [
    (None, SIM, "no log"),
    ("Note: No compatibility mode selected!\n", SIM, "no figure"),
    (LOG, None, "no signoff log"),
    (LOG, SIM.replace("exit 0", "exit 1"), "exited with 1"),
    (LOG, SIM.replace("det_idle=0.010653, det_top=0.81882, delta_db=14.52, flags_ok=2, cin_ff=20.658",
                      "ngspice: Timestep too small; see run.log").replace("exit 0", "exit 1"), "Timestep"),
    (LOG, "signoff: there is no bench det\nexit 1\n", "no result"),
])
def test_broken_run_fails(tmp_path, log, sim, reason):
    plant(tmp_path, log=log, sim=sim)
    figures, failure = crossed.run("det", CORNER, False, tmp_path)
    assert figures is None
    assert reason in failure


def test_missed_row_is_no_failure(tmp_path):
    sim = SIM.replace("row det_delta, met", "row det_delta, missed").replace("exit 0", "exit 1")
    plant(tmp_path, sim=sim)
    figures, failure = crossed.run("det", CORNER, False, tmp_path)
    assert failure is None and figures["delta_db"] == [14.519963168]


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, low, high, answer", [
    ([3.0, 7.0], 1, None, 3.0), ([7.0, 3.0], 1, None, 3.0),
    ([3.0, 7.0], None, 9, 7.0), ([7.0, 3.0], None, 9, 7.0),
    ([6.0, 98.0], 5, 100, 6.0), ([98.0, 6.0], 5, 100, 6.0),
    ([4.0, 99.0], 5, 100, 4.0), ([99.0, 4.0], 5, 100, 4.0),
])
def test_worst_in_both_orders(values, low, high, answer):
    assert crossed.worst(values, low, high) == answer


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def results_of(first, second):
    return {("det", "a"): ({"delta_db": first, "cin_ff": [20.0], "power_uw": [90.0]}, None),
            ("det", "b"): ({"delta_db": second, "cin_ff": [21.0], "power_uw": [95.0]}, None)}


def test_report_known_answer():
    lines, held = crossed.report(["det"], ["a", "b"], results_of([14.52], [15.0]), ROWS)
    assert held
    assert lines[0].split() == ["det", "a", "b"]
    assert lines[1].split() == ["delta_db", "14.52", "15"]
    assert lines[2].split() == ["cin_ff", "20", "21"]
    assert "  det        b                  build/crossed/det_b" in lines
    assert lines[lines.index("misses") + 1] == "  none"
    assert "row power_typ not judged at b: it holds at tt" in lines


@pytest.mark.parametrize("first, second", [([12.0, 8.0], [15.0]), ([15.0], [8.0, 12.0])])
def test_report_miss_at_worst_value(first, second):
    lines, held = crossed.report(["det"], ["a", "b"], results_of(first, second), ROWS)
    assert not held
    corner = "a" if len(first) == 2 else "b"
    missed = lines[lines.index("misses") + 1:]
    assert missed[0].startswith(f"  det_delta: det.delta_db = 8 at {corner}, at least 10 dB")
    assert not missed[1].startswith("  det_")
    assert "8..12" in lines[1]


def test_report_row_of_one_corner():
    lines, held = crossed.report(["det"], ["tt", "b"], results_of([14.52], [15.0]) | {
        ("det", "tt"): ({"delta_db": [14.0], "cin_ff": [20.0], "power_uw": [120.0]}, None)}, ROWS)
    assert not held
    assert any(line.startswith("  power_typ: det.power_uw = 120 at tt, at most 1") for line in lines)
    start = lines.index("misses")
    assert lines[start + 2] == ""


def test_report_failed_and_missing():
    results = results_of([14.0], [15.0])
    results["det", "a"] = (None, "ngspice: Timestep too small")
    del results["det", "b"][0]["cin_ff"]
    lines, held = crossed.report(["det"], ["a", "b"], results, ROWS)
    assert not held
    table = {line.split()[0]: line.split()[1:] for line in lines[1:lines.index("")]}
    assert table == {"delta_db": ["FAILED", "15"], "power_uw": ["FAILED", "95"]}
    failures = lines[lines.index("failures") + 1:lines.index("misses")]
    assert "  det b: cin_ff not printed" in failures
    assert "  det a: ngspice: Timestep too small" in failures


def test_report_figure_missing_at_one_corner():
    results = results_of([14.0], [15.0])
    del results["det", "b"][0]["power_uw"]
    lines, held = crossed.report(["det"], ["a", "b"], results, ROWS)
    assert not held
    assert ["power_uw", "90", "missing"] in [line.split() for line in lines]
    assert "  det b: power_uw not printed" in lines


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def test_config_adds_every_crossing():
    config = tomllib.loads(crossed.config_text())
    assert config["include"] == "signoff/spoquad.toml"
    corners = {entry["name"]: entry for entry in config["corner"]}
    assert list(corners) == list(crossed.CROSSINGS)
    assert corners["ss_bcs_cold_low"]["params"] == {"vdd18": 1.62, "pcorner": 1}
    assert corners["ff_wcs_hot_high"]["res"] == "wcs" and corners["ff_wcs_hot_high"]["params"]["pcorner"] == 2
    assert corners["sf_typical"]["params"]["pcorner"] == 0 and corners["fs_typical"]["temp"] == 27

