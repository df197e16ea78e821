#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py            stock ORFS flow and routed timing of tmode
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
CORES = 2

FLOW_MINUTES = 15
TIMING_MINUTES = 2

SECTION = re.compile(r"^== (\w+)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
FLOATING = re.compile(r"^floating (\S+)$")
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")


class FlowError(Exception):
    pass


# ---- report parsers ---------------------------------------------------------

def read_timing(text):
    """Worst setup and hold slack in ns from one run of report_timing.tcl."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"timing run failed: {line}")
        found = SECTION.match(line)
        if found:
            current = found[1]
            sections[current] = []
        elif current is not None and line.strip():
            sections[current].append(line)
    for name in ("annotation", "check_setup", "slack"):
        if name not in sections:
            raise FlowError(f"timing report has no {name} section")

    # parasitics
    unannotated, partial, listed, floating = None, None, [], set()
    for line in sections["annotation"]:
        if UNANNOTATED.match(line):
            unannotated = int(UNANNOTATED.match(line)[1])
        elif PARTIAL.match(line):
            partial = int(PARTIAL.match(line)[1])
        elif FLOATING.match(line):
            floating.add(FLOATING.match(line)[1])
        elif line.startswith(" "):
            if partial is None:
                listed.append(line.strip())
        else:
            raise FlowError(f"unread annotation line: {line}")
    if unannotated is None or partial is None:
        raise FlowError("annotation counts missing from the timing report")
    if partial or unannotated != len(listed):
        raise FlowError(f"{unannotated} unannotated and {partial} partly annotated drivers")
    missing = [pin for pin in listed if pin not in floating]
    if missing:
        raise FlowError(f"drivers without parasitics: {' '.join(missing)}")

    # constraints
    if sections["check_setup"]:
        raise FlowError(f"check_setup: {sections['check_setup'][0]}")

    # slack
    slack = {}
    for line in sections["slack"]:
        found = SLACK.match(line)
        if not found or found[1] in slack:
            raise FlowError(f"unread slack line: {line}")
        try:
            value = float(found[2])
        except ValueError:
            raise FlowError(f"unread slack line: {line}") from None
        if not math.isfinite(value):
            raise FlowError(f"no constrained path: {line}")
        slack[found[1]] = value
    if set(slack) != {"max", "min"}:
        raise FlowError("setup or hold slack missing from the timing report")
    return slack["max"], slack["min"]


def count_route_violations(report, metrics):
    """DRC markers of the final detailed route and nets that break the antenna rule."""
    markers = 0
    for line in report.splitlines():
        if VIOLATION.match(line):
            markers += 1
        elif line.strip() and not (markers and VIOLATION_DETAIL.match(line)):
            raise FlowError(f"unread route report line: {line}")
    counted = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(counted, int):
        raise FlowError("route metrics hold no DRC count")
    if counted != markers:
        raise FlowError(f"route report lists {markers} violations, its metrics {counted}")
    antenna = metrics.get("detailedroute__antenna__violating__nets")
    if not isinstance(antenna, int):
        raise FlowError("route metrics hold no antenna count")
    return markers + antenna


def read_route(report, metrics):
    if not report.is_file() or not metrics.is_file():
        raise FlowError(f"no route report {report} or route metrics {metrics}")
    try:
        values = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if not isinstance(values, dict):
        raise FlowError("route metrics unreadable")
    return count_route_violations(report.read_text(), values)


def worst(values):
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


# ---- steps -----------------------------------------------------------------

def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {home}")
    return home


def make(home, *arguments, log=None, minutes=FLOW_MINUTES):
    command = ["make", "-f", str(home / "Makefile"), f"FLOW_HOME={home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *arguments]

    # Run from the work folder, because the final report writes a scratch file
    # into the current folder.
    try:
        done = subprocess.run(command, cwd=WORK, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"make {' '.join(arguments)} timed out after {minutes} minutes") from None
    if log:
        log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-20:])
        raise FlowError(f"make {' '.join(arguments)} failed\n{tail}")
    return done.stdout


def flow_variables(home, names):
    text = make(home, "-s", *[f"print-{name}" for name in names])
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    if set(values) != set(names) or not all(values.values()):
        raise FlowError(f"flow variables not read: {' '.join(names)}")
    return values


def time_corner(corner, library, results):
    environment = dict(os.environ,
                       TMODE_LIB=library,
                       TMODE_ODB=str(results / "6_final.odb"),
                       TMODE_SPEF=str(results / "6_final.spef"),
                       TMODE_SDC=str(FLOW / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report_timing.tcl")]
    try:
        done = subprocess.run(command, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMING_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} timed out") from None
    (WORK / f"timing_{corner}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {done.returncode}")
    return read_timing(done.stdout)


def main():
    home = flow_home()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # synthesis to routed design
    make(home, "finish", log=WORK / "flow.log")
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    variables = flow_variables(home, names)
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"flow left no {name}")

    # one corner at a time
    setup, hold = [], []
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty file, got {libraries}")
        corner_setup, corner_hold = time_corner(corner, libraries[0], results)
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)

    # final route
    violations = read_route(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                            Path(variables["LOG_DIR"]) / "5_2_route.json")

    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
