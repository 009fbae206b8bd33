#!/usr/bin/env python3
"""Larix flow bench: larix_top through the stock OpenROAD flow on asap7, timed after routing."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "larix_top.sdc"
SLACK_SCRIPT = FLOW / "slack.tcl"

# Liberty corner and the flow variable that lists its files
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
CORNER_FIGURES = ["setup_slack_ns", "hold_slack_ns", "unannotated_nets", "cells", "core_area_um2",
                  "period_clk_ns", "period_c90_ns"]
FLOW_VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE"] + list(CORNERS.values())

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
VARIABLE = re.compile(r"([A-Z][A-Z0-9_]*): (.*)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WALL_TIME = re.compile(r"flow wall time = (\d+) s")
MARKER_LINES = [
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs: .*"),
    re.compile(r"\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+"),
]


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this bench and of every tool it has waited for, the flow's too."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Reports

def parse_figures(text, source, expected):
    """name = number lines, exactly the expected names and nothing else."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"{source}: unparsed line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{source}: {name} given twice")
        figures[name] = float(value)
    missing = [name for name in expected if name not in figures]
    extra = [name for name in figures if name not in expected]
    if missing or extra:
        raise BenchError(f"{source}: missing {missing}, unexpected {extra}")
    return figures


def count_markers(text, source):
    """Markers in the router's DRC report, three lines each."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) % len(MARKER_LINES):
        raise BenchError(f"{source}: {len(lines)} lines do not make whole markers")
    for number, line in enumerate(lines):
        if not MARKER_LINES[number % len(MARKER_LINES)].fullmatch(line):
            raise BenchError(f"{source}: unparsed line {number + 1}: {line!r}")
    return len(lines) // len(MARKER_LINES)


def router_count(text, source):
    """The router's own count after its last iteration."""
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise BenchError(f"{source}: the router printed no violation count")
    return int(counts[-1])


def parse_variables(text, names):
    found = {}
    for line in text.splitlines():
        match = VARIABLE.fullmatch(line.rstrip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    empty = [name for name in names if not found.get(name)]
    if empty:
        raise BenchError(f"the flow gave no value for {empty}")
    return found


def worst_over_corners(corners):
    """Worst slacks over the corners, and the figures that must not depend on the corner."""
    if sorted(corners) != sorted(CORNERS):
        raise BenchError(f"corners timed: {sorted(corners)}, wanted {sorted(CORNERS)}")
    figures = {}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{kind}_slack_{corner}_ns"] = corners[corner][f"{kind}_slack_ns"]
        figures[f"{kind}_slack_ns"] = min(corners[corner][f"{kind}_slack_ns"] for corner in CORNERS)
    for name in ("cells", "core_area_um2", "period_clk_ns", "period_c90_ns"):
        values = {corners[corner][name] for corner in CORNERS}
        if len(values) != 1:
            raise BenchError(f"{name} differs between corners: {sorted(values)}")
        figures[name] = values.pop()
    for corner in CORNERS:
        if corners[corner]["unannotated_nets"]:
            raise BenchError(f"{corner}: {corners[corner]['unannotated_nets']:.0f} nets carry no "
                             "extracted parasitics")
    return figures


# Runs

def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path


def read_file(path, what):
    return need_file(path, what).read_text(errors="replace")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at the OpenROAD flow scripts")
    return home


def flow_variables(work):
    command = ["make", "-C", flow_home(), "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in FLOW_VARIABLES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"the flow's variables could not be read: {result.stderr.strip()[-400:]}")
    return parse_variables(result.stdout, FLOW_VARIABLES)


def run_flow(work):
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run([str(FLOW / "run_flow.sh"), str(work)], stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"the flow failed ({result.returncode}), see {log}:\n{tail}")
    times = WALL_TIME.findall(text)
    if not times:
        raise BenchError(f"the flow printed no wall time, see {log}")
    return int(times[-1])


def time_corner(corner, variables, work):
    report = work / f"timing_{corner}.txt"
    if report.exists():
        report.unlink()
    results = Path(variables["RESULTS_DIR"])
    environment = dict(os.environ,
                       LARIX_LIBERTY=variables[CORNERS[corner]],
                       LARIX_ODB=str(results / "6_final.odb"),
                       LARIX_SPEF=str(results / "6_final.spef"),
                       LARIX_SDC=str(SDC),
                       LARIX_REPORT=str(report))
    for name in ("LARIX_ODB", "LARIX_SPEF"):
        need_file(environment[name], f"routed result {Path(environment[name]).name}")
    log = work / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run([variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", "1",
                                 "-exit", str(SLACK_SCRIPT)], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=work)
    if result.returncode:
        tail = "\n".join(log.read_text().splitlines()[-8:])
        raise BenchError(f"timing at {corner} failed ({result.returncode}), see {log}:\n{tail}")
    return parse_figures(read_file(report, f"{corner} timing report"), report.name, CORNER_FIGURES)


def drc_violations(variables):
    report = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
    log = Path(variables["LOG_DIR"]) / "5_2_route.log"
    markers = count_markers(read_file(report, "router DRC report"), report.name)
    counted = router_count(read_file(log, "detailed routing log"), log.name)
    if markers != counted:
        raise BenchError(f"{report.name} holds {markers} markers, the router counted {counted}")
    return markers


def work_folder(argv, description, what, again):
    """The work folder (ORFS WORK_HOME) from --run or the sign-off, and whether to time what is there."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"), help=f"work folder of the {what} (ORFS WORK_HOME)")
    parser.add_argument("--timing-only", action="store_true", help=f"time what is already in --run instead of {again}")
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    work = Path(args.run).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return work, args.timing_only


def main(argv=None):
    work, timing_only = work_folder(argv, __doc__, "flow", "running the flow again")

    try:
        wall = None if timing_only else run_flow(work)
        variables = flow_variables(work)
        figures = worst_over_corners({corner: time_corner(corner, variables, work) for corner in CORNERS})
        figures["drc_violations"] = drc_violations(variables)
    except Exception as error:  # noqa: BLE001 - every way the bench can't run ends here
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"flow in {work}")
    for name in ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    print(f"word_period_ns = {figures['period_clk_ns']:.4f}")
    print(f"lane_period_ns = {figures['period_c90_ns']:.4f}")
    if wall is not None:
        print(f"flow_wall_s = {wall}")
    print(f"cpu_seconds = {cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
