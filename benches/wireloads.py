#!/usr/bin/env python3
"""Single against doubled wire loads on the driver and feedback cells, lane and blocks at tt, ss and ff."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import spice  # noqa: E402

BENCH = ROOT / "benches" / "bench.py"
CONFIGURATION = ROOT / "signoff" / "larix.toml"

CORNERS = ("tt", "ss", "ff")
WIRINGS = (1, 2)
LOADS = {1: "single", 2: "doubled"}

# Two benches at once, each with at most two ngspice runs (the lane runs its model pulse beside
# the lane, and the blocks bench gets two workers), keep to four ngspice runs in all.
BENCHES_AT_ONCE = 2
BLOCKS_WORKERS = 2

# bench, figure, label, decimals
FIGURES = [
    ("lane", "bit_errors", "PRBS7 bits in error, of 127", 0),
    ("lane", "eye_height_mv", "Far-end eye height (mVppd)", 1),
    ("lane", "eye_width_ui", "Far-end eye width (UI)", 3),
    ("blocks", "overshoot_pct", "Step overshoot, tap off (%)", 2),
    ("blocks", "rise_ps", "Rise time 20-80 %, tap off (ps)", 1),
    ("blocks", "rl_min_db", "Return loss to 8 GHz, worst (dB)", 2),
    ("blocks", "rout_min_ohm", "Rout after calibration, lowest (Ω)", 1),
    ("blocks", "rout_max_ohm", "Rout after calibration, highest (Ω)", 1),
    ("blocks", "deemph_range_db", "De-emphasis at FFE code 7 (dB)", 2),
    ("blocks", "deemph_monotonic_codes", "FFE codes rising from code 0", 0),
    ("blocks", "tap_skew_ps", "Tap skew (ps)", 2),
    ("lane", "energy_pj_per_bit", "Energy, 4:1 muxes to pad (pJ/bit)", 3),
    ("lane", "model_height_error_pct", "Model eye height error (%)", 1),
    ("lane", "model_width_error_pct", "Model eye width error (%)", 1),
    ("blocks", "model_eye_width_ui", "Model eye width at 1e-12 (UI)", 3),
    ("blocks", "model_choice_moved", "Model's FFE choice moved from the committed code", 0),
    ("blocks", "term_code", "Termination code from calibration", 0),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


@dataclass
class BenchRun:
    bench: str
    corner: str
    wiring: int
    folder: str
    exit_code: int
    wall_s: float
    cpu_s: float
    stdout: str
    stderr: str

    @property
    def name(self):
        return f"{self.bench}_{self.corner}_wiring{self.wiring}"


def parse_figures(text):
    """name = value lines, and the lines that are not."""
    figures, unparsed = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            unparsed.append(line)
    return figures, unparsed


def outcome(run):
    """The figures a run printed, and why it failed (None when it did not)."""
    figures, unparsed = parse_figures(run.stdout)
    if run.exit_code != 0:
        errors = [line.strip() for line in run.stderr.splitlines() if line.strip().startswith("error:")]
        last = errors[-1] if errors else next((line.strip() for line in reversed(run.stderr.splitlines())
                                               if line.strip()), "no message")
        return figures, f"exit code {run.exit_code}: {last}"
    if unparsed:
        return figures, f"unparsed line in its output: {unparsed[0]!r}"
    if not figures:
        return figures, "printed no figures"
    return figures, None


# Limits

def spec_rows(path=CONFIGURATION):
    """Every [[spec]] row of the configuration and the files it includes."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = list(table.get("spec", []))
    include = table.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += spec_rows(ROOT / name)
    return rows


def limits_at(rows, bench, figure, corner):
    """Binding and stretch rows of one figure at one corner."""
    found = []
    for row in rows:
        if row.get("figure") != f"{bench}.{figure}":
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        if "min" not in row and "max" not in row:
            raise ValueError(f"spec row {row.get('name')} has neither min nor max")
        found.append(row)
    return found


def limit_text(row):
    text = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
    return f"stretch {text}" if row.get("stretch") else text


def meets(row, value):
    if not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    return not ("max" in row and value > row["max"])


# Table

def number(value, decimals):
    return f"{value:.{decimals}f}" if math.isfinite(value) else str(value)


def shift_text(single, doubled, decimals):
    if not (math.isfinite(single) and math.isfinite(doubled)):
        return ""
    shift = round(doubled - single, decimals)
    return f"{shift:+.{decimals}f}" if shift else f"{0:.{decimals}f}"


def figure_cell(run_figures, failure, figure, decimals):
    if failure:
        return "bench failed", None
    if figure not in run_figures:
        return "not printed", None
    value = run_figures[figure]
    return number(value, decimals), value


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table_text(runs, rows, command):
    """The markdown table of the shift, the runs behind it, and the rows the doubled loads broke."""
    by_key = {(run.bench, run.corner, run.wiring): (run, *outcome(run)) for run in runs}
    lines = [f"Generated by `{command}`; do not edit by hand.", "",
             "# Single and doubled wire loads", "",
             "Single loads run every driver and feedback cell at `wiring=1`, doubled loads at `wiring=2`, "
             "which the sign-off uses. Every figure is from transistor schematics, except the model rows, "
             "which are estimates. The shift is doubled less single, taken before rounding. A limit is a row "
             "of the specification at that corner, and a blank limit means the row does not bind there.", "",
             "| Figure | Corner | Single | Doubled | Shift | Limit | Doubled meets |",
             "|---|---|---|---|---|---|---|"]

    # failed and missing benches first, each a row of its own
    missing = []
    for bench in ("lane", "blocks"):
        for corner in CORNERS:
            for wiring in WIRINGS:
                entry = by_key.get((bench, corner, wiring))
                if entry is None:
                    missing.append(f"{bench} at {corner}, {LOADS[wiring]} loads")
                    lines.append(f"| **{bench} bench with {LOADS[wiring]} loads was not run** | {corner} "
                                 f"| | | | | no |")
                elif entry[2]:
                    lines.append(f"| **{bench} bench with {LOADS[wiring]} loads failed**: "
                                 f"{escape(entry[2])} | {corner} | | | | | no |")

    broken, unmet = [], []
    for bench, figure, label, decimals in FIGURES:
        for corner in CORNERS:
            cells, values = [], []
            for wiring in WIRINGS:
                entry = by_key.get((bench, corner, wiring))
                if entry is None:
                    cells.append("not run")
                    values.append(None)
                    continue
                text, value = figure_cell(entry[1], entry[2], figure, decimals)
                cells.append(text)
                values.append(value)
            single, doubled = values
            shift = shift_text(single, doubled, decimals) if None not in values else ""
            found = limits_at(rows, bench, figure, corner)
            binding = [row for row in found if not row.get("stretch")]
            limit = ", ".join(dict.fromkeys(limit_text(row) for row in found))
            verdict = ""
            if binding:
                verdict = "yes" if doubled is not None and all(meets(row, doubled) for row in binding) else "**no**"
                if verdict != "yes":
                    unmet.append(f"{label} at {corner}")
                if (verdict != "yes" and single is not None
                        and all(meets(row, single) for row in binding)):
                    broken.append(f"{label} at {corner}: {cells[0]} with single loads, {cells[1]} with doubled")
            lines.append(f"| {label} | {corner} | {cells[0]} | {cells[1]} | {shift} | {limit} | {verdict} |")

    lines += ["", "Rows met with single loads and missed with doubled loads:", ""]
    lines += [f"- {item}" for item in broken] or ["- none"]
    lines += ["", "Rows missed with doubled loads:", ""]
    lines += [f"- {item}" for item in unmet] or ["- none"]
    lines += [""]

    # run times
    lines += ["## Bench runs", "",
              "Wall and CPU time of each bench run, the CPU time including its ngspice and Icarus children. "
              f"The script ran {BENCHES_AT_ONCE} benches at once, the blocks bench with "
              f"`--workers {BLOCKS_WORKERS}`, so a wall time holds waits for cores that other runs held.", "",
              "| Bench | Corner | Loads | Result | Wall (min) | CPU (min) | Run folder |",
              "|---|---|---|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: (run.bench, CORNERS.index(run.corner) if run.corner in CORNERS
                                             else len(CORNERS), run.wiring)):
        failure = by_key[(run.bench, run.corner, run.wiring)][2]
        result = f"failed, {escape(failure)}" if failure else "ran"
        lines.append(f"| {run.bench} | {run.corner} | {LOADS.get(run.wiring, run.wiring)} | {result} "
                     f"| {minutes(run.wall_s)} | {minutes(run.cpu_s)} | `{Path(run.folder).name}` |")
    doubled = [run for run in runs if run.wiring == 2]
    lines += ["", f"The doubled-load runs, which are the sign-off's lane and blocks benches, took "
              f"{minutes(sum(run.cpu_s for run in doubled))} CPU minutes in all. CI aims at 30 minutes of wall "
              "time for the whole sign-off."]
    if missing:
        lines += ["", "Not run: " + "; ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def escape(text):
    return text.replace("|", "\\|").replace("\n", " ")


# Runs

def child_environment():
    # A bench reads the sign-off's header and netlist when they are set, so they are dropped
    # to make it take our own corners and cells.
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def run_bench(bench, corner, wiring, run_folder):
    folder = Path(run_folder) / f"{bench}_{corner}_wiring{wiring}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(BENCH), bench, "--corner", corner, "--run", str(folder),
               "--wiring", str(wiring)]
    if bench == "blocks":
        command += ["--workers", str(BLOCKS_WORKERS)]
    started = time.monotonic()
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=err, env=child_environment())
        # wait4 gives the bench's own CPU time with that of every child it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    return BenchRun(bench, corner, wiring, str(folder), process.returncode, wall,
                    usage.ru_utime + usage.ru_stime, (folder / "bench.out").read_text(errors="replace"),
                    (folder / "bench.err").read_text(errors="replace"))


def run_all(run_folder):
    # The blocks bench is the longer, so it goes first
    cases = [(bench, corner, wiring) for bench in ("blocks", "lane") for corner in CORNERS for wiring in WIRINGS]
    with ThreadPoolExecutor(BENCHES_AT_ONCE) as pool:
        jobs = [pool.submit(run_bench, *case, run_folder) for case in cases]
        return [job.result() for job in jobs]


def save_runs(runs, command, path):
    record = {"command": command, "runs": [asdict(run) for run in runs]}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_runs(path):
    """The command that made the runs, and the runs."""
    record = json.loads(Path(path).read_text())
    if not isinstance(record, dict) or not isinstance(record.get("command"), str) or not record.get("runs"):
        raise ValueError(f"{path} holds no bench runs")
    return record["command"], [BenchRun(**entry) for entry in record["runs"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="markdown table to write")
    parser.add_argument("--run", default=str(ROOT / "build" / "wireloads"), help="run folder")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the runs already recorded in the run folder")
    args = parser.parse_args(argv)
    record = Path(args.run) / "runs.json"
    command = spice.recorded_command(["python3", "benches/wireloads.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        if args.table_only:
            command, runs = load_runs(record)
        else:
            Path(args.run).mkdir(parents=True, exist_ok=True)
            runs = run_all(args.run)
            save_runs(runs, command, record)
        text = table_text(runs, spec_rows(), command)
    except (OSError, ValueError, TypeError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(text)

    failed = [run.name for run in runs if outcome(run)[1]]
    for run in runs:
        print(f"{run.name}_wall_s = {run.wall_s:.1f}")
        print(f"{run.name}_cpu_s = {run.cpu_s:.1f}")
    if failed or len(runs) != len(CORNERS) * len(WIRINGS) * 2:
        print(f"error: bench runs failed or missing: {', '.join(failed) or 'some not run'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
