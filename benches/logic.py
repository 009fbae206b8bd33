#!/usr/bin/env python3
"""Larix logic bench: the cocotb testbenches and the reset test, in Icarus."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
sys.path[:0] = [str(ROOT), str(TESTS)]

from larix.rtl import tool  # noqa: E402
from larix.spice import cpu_seconds  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
TRIM_CODES = 32
LEVEL_TABLES = ROOT / "tests" / "cases" / "level_tables.json"
TRACE_FILE = "training.csv"
PAM4_TRACE_FILE = "training_pam4.csv"
RESET_TEST = TESTS / "larix_reset_tb.sv"
RESET_PASS = re.compile(r"reset test passed, (\d+) word clocks checked")
RESET_FAIL = re.compile(r"reset test failed at \d+ ps: .+")

# name, top module, cocotb module, parameters
BENCHES = [
    ("prbs_gen", "larix_prbs_gen", "prbs_gen_bench", {}),
    ("prbs_chk", "larix_prbs_chk", "prbs_chk_bench", {}),
    ("gearbox", "larix_gearbox", "gearbox_bench", {}),
    ("regs", "larix_regs", "regs_bench", {}),
    ("seq", "larix_seq", "seq_bench", {"BIAS_TIMEOUT": 40, "CAL_TIMEOUT": 60, "LEVEL_TIMEOUT": 80, "LOCK_TIMEOUT": 20}),
    ("cal", "larix_cal", "cal_bench", {}),
    ("level_cal", "larix_level_cal", "level_cal_bench", {}),
    ("top", "larix_top", "top_bench", {}),
]


class BenchError(RuntimeError):
    pass


def sources():
    """The package first, because Icarus reads files in order."""
    package = ROOT / "rtl" / "larix_pkg.sv"
    return [package] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)


# Comparator tables

def real_tables(folder):
    from larix import calibration, spice

    corners = {}
    for corner in CORNERS:
        # A no-corner run carries neither the cells nor the corner in its environment, so each
        # corner takes the project's own header and cells.
        setup = spice.Setup(corner, folder / f"replica_{corner}", from_signoff=False)
        corners[corner] = [bool(value) for value in calibration.replica_table(setup, setup.folder).up]
    return {"source": "larix.calibration.replica_table", "corners": corners}


def write_tables(folder, given=None):
    if given:
        tables = json.loads(Path(given).read_text())
    else:
        tables = real_tables(folder)
    corners = tables.get("corners", {})
    if sorted(corners) != sorted(CORNERS):
        raise BenchError(f"comparator tables must cover {CORNERS}, got {sorted(corners)}")
    for corner, up in corners.items():
        if len(up) != 64 or any(not isinstance(value, bool) for value in up):
            raise BenchError(f"comparator table of {corner} is not 64 bools")
    path = folder / "tables.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    return path, tables.get("source", str(given))


def write_level_tables(folder, given=None):
    """The static pad levels at each trim code and corner, checked and copied into the run folder."""
    given = Path(given) if given else LEVEL_TABLES
    if not given.is_file():
        raise BenchError(f"no level tables at {given}")
    try:
        tables = json.loads(given.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"level tables {given} are not JSON: {error}") from error
    generator = tables.get("generator") if isinstance(tables, dict) else None
    if not isinstance(generator, str) or not generator.strip():
        raise BenchError(f"level tables {given} name no generator")
    if tables.get("codes") != TRIM_CODES:
        raise BenchError(f"level tables must hold {TRIM_CODES} codes, got {tables.get('codes')!r}")
    corners = tables.get("corners")
    if not isinstance(corners, dict) or sorted(corners) != sorted(CORNERS):
        raise BenchError(f"level tables must cover {CORNERS}, got {sorted(corners or {})}")
    for corner, table in corners.items():
        rows = table.get("levels_mv") if isinstance(table, dict) else None
        if not isinstance(rows, list) or len(rows) != TRIM_CODES:
            raise BenchError(f"level table of {corner} is not {TRIM_CODES} rows")
        for code, row in enumerate(rows):
            if (not isinstance(row, list) or len(row) != 4
                    or any(isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level)
                           for level in row)):
                raise BenchError(f"level table of {corner} at code {code} is not four numbers: {row!r}")
            if not row[0] < row[1] < row[2] < row[3]:
                raise BenchError(f"levels of {corner} at code {code} do not rise: {row}")
    path = folder / "level_tables.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    return path, generator


# cocotb results

def read_results(path, bench):
    """(name, passed) for every test case; a skip or an empty file fails."""
    if not Path(path).is_file():
        raise BenchError(f"{bench}: no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{bench}: unreadable results file {path}: {error}") from error
    results = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{bench}: test case without a name in {path}")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        results.append((f"{bench}.{name}", not failed))
    if not results:
        raise BenchError(f"{bench}: no test ran")
    return results


def run_cocotb(folder, tables, environment=None):
    from cocotb_tools.runner import get_runner

    tool("iverilog")
    tool("vvp")
    results = []
    for name, top, module, parameters in BENCHES:
        build = folder / name
        build.mkdir(parents=True, exist_ok=True)
        runner = get_runner("icarus")
        try:
            runner.build(sources=sources(), hdl_toplevel=top, build_dir=build, parameters=parameters,
                         timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
        except (subprocess.CalledProcessError, SystemExit) as error:
            raise BenchError(f"{name}: compile failed, see {build / 'build.log'}") from error
        xml = build / "results.xml"
        if xml.exists():
            xml.unlink()
        try:
            runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=build,
                        results_xml=str(xml), seed=1, log_file=build / "test.log",
                        extra_env={"LARIX_TABLES": str(tables), **(environment or {})})
        except (subprocess.CalledProcessError, SystemExit) as error:
            raise BenchError(f"{name}: simulation failed, see {build / 'test.log'}") from error
        results += read_results(xml, name)
    return results


# Reset test

def parse_reset(text):
    passed = [RESET_PASS.fullmatch(line.strip()) for line in text.splitlines() if line.strip()]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) == 1 and RESET_PASS.fullmatch(lines[0]) and int(passed[0].group(1)) > 0:
        return True
    if lines and all(RESET_FAIL.fullmatch(line) for line in lines):
        return False
    raise BenchError(f"reset test printed unexpected output: {lines[:3]}")


def run_reset(folder):
    build = folder / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "larix_reset_tb", "-o", str(image)]
                              + [str(path) for path in sources() + [RESET_TEST]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test compile failed: {compiled.stderr.strip()}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"reset test run failed ({run.returncode}): {run.stderr.strip()}")
    return [("reset.outputs_known_after_reset", parse_reset(run.stdout))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tables", help="comparator tables (JSON) in place of the replica runs")
    parser.add_argument("--level-tables", help="static PAM4 levels (JSON) in place of tests/cases/level_tables.json")
    parser.add_argument("--trace", choices=CORNERS,
                        help=f"write the top bench's bring-up at this corner to {TRACE_FILE} in the run folder")
    parser.add_argument("--pam4-trace", choices=CORNERS,
                        help=f"write the top bench's PAM4 bring-up at this corner to {PAM4_TRACE_FILE} in the run folder")
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    folder = Path(args.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        tables, source = write_tables(folder, args.tables)
        levels, generator = write_level_tables(folder, args.level_tables)
        environment = {"LARIX_LEVEL_TABLES": str(levels)}
        traces = []
        if args.trace:
            trace = folder / TRACE_FILE
            environment.update(LARIX_TRACE=str(trace), LARIX_TRACE_CORNER=args.trace, LARIX_TABLE_SOURCE=source)
            traces.append((trace, f"the bring-up at {args.trace}"))
        if args.pam4_trace:
            trace = folder / PAM4_TRACE_FILE
            environment.update(LARIX_PAM4_TRACE=str(trace), LARIX_PAM4_TRACE_CORNER=args.pam4_trace,
                               LARIX_TABLE_SOURCE=source, LARIX_LEVEL_SOURCE=generator)
            traces.append((trace, f"the PAM4 bring-up at {args.pam4_trace}"))
        for trace, _ in traces:
            trace.unlink(missing_ok=True)
        results = run_cocotb(folder, tables, environment) + run_reset(folder)
        for trace, name in traces:
            if not trace.is_file():
                raise BenchError(f"{name} wrote no trace to {trace}")
    except Exception as error:  # noqa: BLE001 - every way the bench can't run ends here
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"comparator tables from {source}")
    print(f"level tables from {generator}")
    for name, passed in results:
        print(f"{'passed' if passed else 'FAILED'} {name}")
    print(f"failures = {sum(not passed for _, passed in results)}")
    print(f"tests = {len(results)}")
    print(f"cpu_seconds = {cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
