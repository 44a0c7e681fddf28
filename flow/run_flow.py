#!/usr/bin/env python3
# ==============================================================================
# run_flow.py  Sequencer through the OpenROAD flow, violations and slack
# ==============================================================================
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "spq_seq"
VARIANT = "base"
THREADS = 2
TARGETS = ("finish", "drc")
TAIL_LINES = 20
MAKE_FLAGS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")

# The report prints slack to 10 ps, the metrics file in full
SLACK_AGREEMENT_NS = 0.006

# Chip-level density windows of the KLayout deck. A block this small can't
# meet them, and fill at the top level is what does.
DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
})

SECTION = re.compile(r"^=+\n(finish [^\n]*)\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowError(Exception):
    """A flow run or report that gives no figure."""


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing report {path.name}")
    return path.read_text(errors="replace")


def finite(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def sections(report: str) -> dict:
    """Body of each section of the final report, by its title."""
    found = {}
    for title, body in SECTION.findall(report):
        if title in found:
            raise FlowError(f"section '{title}' appears twice")
        found[title] = body
    return found


def section(found: dict, title: str) -> str:
    if title not in found:
        raise FlowError(f"the final report has no section '{title}'")
    return found[title]


def one_line(body: str, pattern: str, what: str) -> str:
    matches = re.findall(rf"(?m)^{pattern}\s*$", body)
    if len(matches) != 1:
        raise FlowError(f"{len(matches)} lines of {what}, expected one")
    return matches[0]


def setup_slack(found: dict) -> float:
    body = section(found, "finish report_worst_slack")
    return finite(one_line(body, rf"worst slack max {NUMBER}", "worst setup slack"), "worst setup slack")


def hold_slack(found: dict) -> float:
    """Least slack of the hold paths the report lists, one for each path group."""
    slacks = []
    for line in section(found, "finish report_checks -path_delay min").splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        value = finite(match[1], "hold slack")
        if (value < 0) != (match[2] == "VIOLATED"):
            raise FlowError(f"slack {value} is marked {match[2]}")
        slacks.append(value)
    if not slacks:
        raise FlowError("the hold section lists no path")
    return min(slacks)


def drv_violations(found: dict) -> dict:
    counts = {}
    for kind, title in (("slew", "max_slew"), ("fanout", "max_fanout"), ("cap", "max_cap")):
        body = section(found, f"finish {title}_violation_count")
        counts[kind] = int(one_line(body, rf"max {kind} violation count (\d+)", f"{kind} violations"))
    return counts


def route_violations(log: str, drc_report: str) -> int:
    """Violations left by the detailed router, in its log and its DRC report alike."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log)
    if not counts:
        raise FlowError("the router log gives no violation count")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if int(counts[-1]) != listed:
        raise FlowError(f"the router log ends with {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(log: str) -> int:
    """Net and pin violations of the antenna check after the last routing pass."""
    parts = log.rsplit("[INFO DRT-0198] Complete detail routing.", 1)
    if len(parts) != 2:
        raise FlowError("the detailed router did not complete")
    nets = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", parts[1])
    pins = re.findall(r"(?m)^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", parts[1])
    if not nets or not pins:
        raise FlowError("no antenna check after the last routing pass")
    return int(nets[-1]) + int(pins[-1])


def klayout_violations(database: str, total: str) -> tuple[int, int]:
    """KLayout DRC markers outside and inside the density rules."""
    try:
        items = ElementTree.fromstring(database).find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC database: {error}") from None
    if items is None:
        raise FlowError("the KLayout DRC database has no items")
    rules = [(item.findtext("category") or "").strip().strip("'") for item in items.findall("item")]
    if "" in rules:
        raise FlowError("a KLayout DRC marker names no rule")
    if total.strip() != str(len(rules)):
        raise FlowError(f"the flow counted {total.strip()!r} KLayout markers, the database holds {len(rules)}")
    density = sum(rule in DENSITY_RULES for rule in rules)
    return len(rules) - density, density


def check_metrics(metrics: str, setup: float, hold: float) -> None:
    """The flow's metrics file must give the same worst slack as its report."""
    try:
        values = json.loads(metrics)
        pairs = (("setup", setup, values["finish__timing__setup__ws"]),
                 ("hold", hold, values["finish__timing__hold__ws"]))
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    for name, reported, metric in pairs:
        if abs(reported - finite(str(metric), f"{name} slack metric")) > SLACK_AGREEMENT_NS:
            raise FlowError(f"{name} slack {reported} in the report and {metric} in the metrics")


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------
def figures(work: Path) -> dict:
    place = (PLATFORM, DESIGN, VARIANT)
    logs = work.joinpath("logs", *place)
    reports = work.joinpath("reports", *place)

    found = sections(read(reports / "6_finish.rpt"))
    setup = setup_slack(found)
    hold = hold_slack(found)
    check_metrics(read(logs / "6_report.json"), setup, hold)

    route_log = read(logs / "5_2_route.log")
    parts = {
        "route": route_violations(route_log, read(reports / "5_route_drc.rpt")),
        "antenna": antenna_violations(route_log),
    }
    parts["klayout"], density = klayout_violations(read(reports / "6_drc.lyrdb"),
                                                   read(reports / "6_drc_count.rpt"))
    parts |= drv_violations(found)
    return {"violations": sum(parts.values()), "setup_ns": setup, "hold_ns": hold,
            "parts": parts, "density": density}


def run(out: Path) -> None:
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    work = out / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", *TARGETS]

    # The flow's steps must run in turn. A caller's make flags (make -j2 test
    # in CI) would hand its jobserver down and run them at once.
    env = {name: value for name, value in os.environ.items() if name not in MAKE_FLAGS}
    with open(out / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = (out / "flow.log").read_text(errors="replace").splitlines()[-TAIL_LINES:]
        raise FlowError(f"make stopped with exit code {done.returncode}:\n" + "\n".join(tail))


def main() -> int:
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on spq_seq and print its figures.")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for every file of the run (default: $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the folder")
    arguments = parser.parse_args()
    if arguments.out is None:
        parser.error("give --out or set SIGNOFF_DIR")
    out = arguments.out.resolve()
    try:
        if not arguments.reports_only:
            run(out)
        result = figures(out / "orfs")
    except FlowError as error:
        print(f"flow failed: {error}")
        return 1

    if not arguments.reports_only:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow CPU time {used.ru_utime + used.ru_stime:.1f} s "
              f"(user {used.ru_utime:.1f} s, sys {used.ru_stime:.1f} s)")
    print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in result["parts"].items()))
    print(f"density_markers = {result['density']}")
    print(f"violations = {result['violations']}")
    print(f"setup_ns = {result['setup_ns']:.2f}")
    print(f"hold_ns = {result['hold_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
