# ==============================================================================
# test_run_flow.py  Figures from the OpenROAD flow's reports
# ==============================================================================
import json
import subprocess
from pathlib import Path

import pytest

from flow import run_flow

CASES = Path(__file__).parent / "cases" / "flow"
PLACE = (run_flow.PLATFORM, run_flow.DESIGN, run_flow.VARIANT)
WHERE = {
    "6_finish.rpt":    "reports",
    "5_route_drc.rpt": "reports",
    "6_drc.lyrdb":     "reports",
    "6_drc_count.rpt": "reports",
    "5_2_route.log":   "logs",
    "6_report.json":   "logs",
}

SETUP_LINE = "worst slack max 4.57"
HOLD_LINE = "                                  0.12   slack (MET)"
KLAYOUT_ITEM = """ <item>
  <tags/>
  <category>'M2.b'</category>
  <cell>spq_seq</cell>
  <visited>false</visited>
  <multiplicity>1</multiplicity>
  <values>
   <value>edge-pair: (1,1;2,1)|(1,1.1;2,1.1)</value>
  </values>
 </item>
</items>"""


def known_run(folder: Path, edits: dict | None = None) -> Path:
    """The known run laid out as the flow writes it, edited by (old, new) pairs at their last place."""
    work = folder / "orfs"
    for name, kind in WHERE.items():
        text = (CASES / name).read_text()
        for old, new in (edits or {}).get(name, []):
            assert old in text, f"{old!r} is not in {name}"
            before, _, after = text.rpartition(old)
            text = before + new + after
        target = work.joinpath(kind, *PLACE, name)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return work


def metrics(setup: float, hold: float) -> list:
    text = (CASES / "6_report.json").read_text()
    known = json.loads(text) | {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}
    return [(text, json.dumps(known))]


def test_known_run(tmp_path):
    result = run_flow.figures(known_run(tmp_path))
    assert result["violations"] == 0
    assert result["setup_ns"] == pytest.approx(4.57)
    assert result["hold_ns"] == pytest.approx(0.12)
    assert result["density"] == 14


@pytest.mark.parametrize("name", sorted(WHERE))
def test_missing_report_fails(tmp_path, name):
    work = known_run(tmp_path)
    work.joinpath(WHERE[name], *PLACE, name).unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(work)


@pytest.mark.parametrize("name, old, new", [
    ("6_finish.rpt", SETUP_LINE, "worst slack max 4.5x"),
    ("6_finish.rpt", SETUP_LINE, ""),
    ("6_finish.rpt", HOLD_LINE, "                                  0.12   slack (MET"),
    ("6_finish.rpt", HOLD_LINE, "                                  -0.12   slack (MET)"),
    ("6_finish.rpt", "max fanout violation count 0", "max fanout violation count"),
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0198] Stopped."),
    ("5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.", "[INFO DRT-0199]   Number of violations = 1."),
    ("6_drc_count.rpt", "14", "13"),
    ("6_drc.lyrdb", "</items>", "</itemz>"),
    ("6_report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__wz"'),
])
def test_garbled_report_fails(tmp_path, name, old, new):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(known_run(tmp_path, {name: [(old, new)]}))


def test_negative_slack_keeps_its_sign(tmp_path):
    edits = {
        "6_finish.rpt": [(SETUP_LINE, "worst slack max -4.57"),
                         (HOLD_LINE, "                                 -0.12   slack (VIOLATED)")],
        "6_report.json": metrics(-4.57, -0.12),
    }
    result = run_flow.figures(known_run(tmp_path, edits))
    assert result["setup_ns"] == pytest.approx(-4.57)
    assert result["hold_ns"] == pytest.approx(-0.12)


def test_metrics_must_agree_with_report(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(known_run(tmp_path, {"6_report.json": metrics(4.57, 0.24)}))


@pytest.mark.parametrize("first, second", [("0.30", "0.12"), ("0.12", "0.30")])
def test_hold_is_the_least_of_every_group(tmp_path, first, second):
    report = (CASES / "6_finish.rpt").read_text()
    groups = [
        f"                                  {first}   slack (MET)",
        f"                                  {second}   slack (MET)",
    ]
    section = report.index("finish report_checks -path_delay min")
    end = report.index("finish report_checks -path_delay max")
    body = report[section:end]
    edited = report[:section] + body.replace(HOLD_LINE, "\n".join(groups)) + report[end:]
    known = tmp_path / "known"
    work = known_run(known)
    work.joinpath("reports", *PLACE, "6_finish.rpt").write_text(edited)
    assert run_flow.figures(work)["hold_ns"] == pytest.approx(0.12)


def test_every_kind_of_violation_counts(tmp_path):
    entry = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    edits = {
        "5_2_route.log": [("Number of violations = 0.", "Number of violations = 2."),
                          ("Found 0 net violations.", "Found 3 net violations."),
                          ("Found 0 pin violations.", "Found 4 pin violations.")],
        "6_finish.rpt": [("max slew violation count 0", "max slew violation count 5")],
        "6_drc.lyrdb": [("</items>", KLAYOUT_ITEM)],
        "6_drc_count.rpt": [("14", "15")],
    }
    work = known_run(tmp_path, edits)
    work.joinpath("reports", *PLACE, "5_route_drc.rpt").write_text(entry * 2)
    result = run_flow.figures(work)
    assert result["parts"] == {"route": 2, "antenna": 7, "klayout": 1, "slew": 5, "fanout": 0, "cap": 0}
    assert result["violations"] == 15
    assert result["density"] == 14


def test_flow_make_gets_no_caller_make_flags(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    seen = {}

    def fake_run(command, cwd, stdout, stderr, env):
        seen.update(env)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("MAKEFLAGS", "-j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setattr(run_flow.subprocess, "run", fake_run)
    run_flow.run(tmp_path / "out")
    assert "MAKEFLAGS" not in seen and "MAKELEVEL" not in seen
    assert seen["FLOW_HOME"] == str(flow_home)
