#!/usr/bin/env python3
"""Larix sta bench: larix_top through the flow's synthesis only, timed at the slow Liberty corner."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import flow  # noqa: E402
from flow import BenchError, need_file, parse_figures, read_file  # noqa: E402

STA_SCRIPT = flow.FLOW / "sta.tcl"
FIGURES = ["setup_slack_ns", "lane_setup_slack_ns", "cells", "period_clk_ns", "period_c90_ns"]

# OpenSTA's slack where no path is timed is far beyond any period
UNTIMED_NS = 1000.0


def checked(figures, source):
    for name in ("setup_slack_ns", "lane_setup_slack_ns"):
        if abs(figures[name]) >= UNTIMED_NS:
            raise BenchError(f"{source}: {name} {figures[name]} ns means no timed path")
    if figures["cells"] < 1:
        raise BenchError(f"{source}: the netlist holds no cells")
    return figures


def run_synth(work):
    command = ["make", "-C", flow.flow_home(), "--no-print-directory", f"DESIGN_CONFIG={flow.CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", "synth"]

    # Every run starts from the RTL, so an old netlist never stands in for a new one
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    log = work / "synth.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"synthesis failed ({result.returncode}), see {log}:\n{tail}")


def time_netlist(variables, work):
    report = work / "timing_synth.txt"
    if report.exists():
        report.unlink()
    netlist = need_file(Path(variables["RESULTS_DIR"]) / "1_synth.odb", "synthesised netlist 1_synth.odb")
    environment = dict(os.environ,
                       LARIX_LIBERTY=variables["SLOW_LIB_FILES"],
                       LARIX_ODB=str(netlist),
                       LARIX_SDC=str(flow.SDC),
                       LARIX_REPORT=str(report))
    log = work / "timing_synth.log"
    with open(log, "w") as output:
        result = subprocess.run([variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", "1",
                                 "-exit", str(STA_SCRIPT)], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=work)
    if result.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-8:])
        raise BenchError(f"timing failed ({result.returncode}), see {log}:\n{tail}")
    figures = parse_figures(read_file(report, "synthesis timing report"), report.name, FIGURES)
    return checked(figures, report.name)


def main(argv=None):
    work, timing_only = flow.work_folder(argv, __doc__, "synthesis", "synthesising again")

    try:
        if not timing_only:
            run_synth(work)
        figures = time_netlist(flow.flow_variables(work), work)
    except Exception as error:  # noqa: BLE001 - every way the bench can't run ends here
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"synthesis in {work}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"lane_setup_slack_ns = {figures['lane_setup_slack_ns']:.4f}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"word_period_ns = {figures['period_clk_ns']:.4f}")
    print(f"lane_period_ns = {figures['period_c90_ns']:.4f}")
    print(f"cpu_seconds = {flow.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
