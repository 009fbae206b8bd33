#!/usr/bin/env python3
"""The lane, blocks, pam4 and static benches at the crossings, and the PAM4 lane trained at 25 C and run cold and hot."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from larix import spice  # noqa: E402
from wireloads import child_environment, escape, limits_at, meets, minutes, number, outcome, spec_rows  # noqa: E402

BENCH = ROOT / "benches" / "bench.py"
STATIC_BENCH = ROOT / "benches" / "static.py"
CROSSINGS = [entry["name"] for entry in spice.CROSSINGS]
BENCHES = ("lane", "blocks", "pam4", "static")

# The PAM4 lane is trained at ff_room, and ff_cold and ff_hot run on the codes found there
TRAINED_AT = "ff_room"
HELD_AT = ("ff_cold", "ff_hot")

# Runs at once, and the blocks bench's own ngspice runs; the pam4 bench starts up to four
RUNS_AT_ONCE = 3
BLOCKS_WORKERS = 2

# bench, figure, column heading, decimals
COLUMNS = {
    "lane": [
        ("bit_errors", "Bits in error", 0),
        ("eye_height_mv", "Eye (mVppd)", 1),
        ("eye_width_ui", "Eye (UI)", 3),
        ("term_code", "Term code", 0),
        ("energy_pj_per_bit", "Energy (pJ/bit)", 3),
        ("cs_vds_low_v", "CS low (V)", 3),
    ],
    "blocks": [
        ("rout_min_ohm", "Rout low (Ω)", 1),
        ("rout_max_ohm", "Rout high (Ω)", 1),
        ("rl_min_db", "RL (dB)", 2),
        ("rise_ps", "Rise (ps)", 1),
        ("overshoot_pct", "Overshoot (%)", 2),
        ("deemph_range_db", "De-emph. code 7 (dB)", 2),
        ("deemph_monotonic_codes", "Rising codes", 0),
        ("tap_skew_ps", "Tap skew (ps)", 2),
        ("nrz_segment_skew_ps", "NRZ segment skew (ps)", 2),
    ],
    "pam4": [
        ("symbol_errors", "Symbols in error", 0),
        ("eye_height_mv", "Worst eye (mV)", 1),
        ("eye_width_ui", "Worst eye (UI)", 3),
        ("rlm", "RLM", 3),
        ("outer_level_mv", "Outer level (mV)", 1),
        ("outer_level_error_pct", "Outer level error (%)", 1),
        ("untrimmed_rlm", "Static RLM, no trim", 3),
        ("superposition_error_pct", "Superposition (%)", 2),
        ("segment_skew_ps", "Segment skew (ps)", 2),
        ("trim_code", "Trim code", 0),
        ("level_fail", "level_fail", 0),
    ],
    "static": [
        ("switched_fraction_min", "Switched fraction, worst", 4),
        ("pad_current_min_ma", "Pad current, lowest (mA)", 3),
        ("pad_current_max_ma", "Pad current, highest (mA)", 3),
        ("deemph_rising_codes", "Rising codes", 0),
        ("pam4_rising_levels", "Rising PAM4 levels", 0),
    ],
}

# Headroom budgets of the blocks bench that no row of the specification holds
HEADROOM = ("pad_low_v", "main_sink_low_v", "unit_sink_low_v", "tap_tail_low_v", "cs_low_v", "cg_low_v",
            "fb1_vds_low_v", "fb2_vds_low_v", "fb_shift_vds_low_v", "stage_tail_vds_low_v")
HEADROOM_V = 0.1


@dataclass
class CrossingRun:
    bench: str
    corner: str
    held: dict
    folder: str
    exit_code: int
    wall_s: float
    cpu_s: float
    stdout: str
    stderr: str

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


def run_bench(bench, corner, run_folder, held=None):
    folder = Path(run_folder) / f"{bench}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    if bench == "static":
        command = [sys.executable, str(STATIC_BENCH), "--corner", corner, "--run", str(folder)]
    else:
        command = [sys.executable, str(BENCH), bench, "--corner", corner, "--run", str(folder)]
    if bench == "blocks":
        command += ["--workers", str(BLOCKS_WORKERS)]
    if held:
        command += ["--term-code", str(held["term"]), "--trim-code", str(held["trim"])]
    started = time.monotonic()
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=err, env=child_environment())
        # wait4 gives the bench's own CPU time with that of every child it waited for
        _, status, usage = os.wait4(process.pid, 0)
    return CrossingRun(bench, corner, held or {}, str(folder), os.waitstatus_to_exitcode(status),
                       time.monotonic() - started, usage.ru_utime + usage.ru_stime,
                       (folder / "bench.out").read_text(errors="replace"),
                       (folder / "bench.err").read_text(errors="replace"))


def held_codes(run):
    """The term and trim codes that a trained PAM4 run printed."""
    figures, failure = outcome(run)
    if failure:
        raise ValueError(f"the PAM4 run at {run.corner} that the held runs need failed: {failure}")
    if figures.get("level_fail", 1) != 0:
        raise ValueError(f"the PAM4 run at {run.corner} did not train")
    return {"term": int(figures["term_code"]), "trim": int(figures["trim_code"])}


def run_all(run_folder, benches=BENCHES, at_once=RUNS_AT_ONCE):
    cases = [(bench, corner) for corner in CROSSINGS for bench in ("blocks", "pam4", "lane", "static") if bench in benches]
    with ThreadPoolExecutor(at_once) as pool:
        trained = pool.submit(run_bench, "pam4", TRAINED_AT, run_folder) if "pam4" in benches else None
        jobs = [pool.submit(run_bench, bench, corner, run_folder) for bench, corner in cases]
        if trained is None:
            return [job.result() for job in jobs]
        room = trained.result()
        held = held_codes(room)
        jobs += [pool.submit(run_bench, "pam4", corner, run_folder, held) for corner in HELD_AT]
        return [room] + [job.result() for job in jobs]


# Table

def binding_rows(rows, bench, figure):
    """Rows of the figure that gate, at whatever locked corner they name, because a crossing is
    a sample of the same ranges."""
    found = []
    for corner in ("tt", "ss", "ff"):
        found += [row for row in limits_at(rows, bench, figure, corner) if not row.get("stretch")]
    return list({row["name"]: row for row in found}.values())


def cell(figures, figure, decimals, rows, bench, misses, label):
    if figure not in figures:
        return "not printed"
    value = figures[figure]
    text = number(value, decimals)
    broken = [row["name"] for row in binding_rows(rows, bench, figure) if not meets(row, value)]
    if broken:
        misses.append(f"{label}: {figure} = {text} ({', '.join(broken)})")
        return f"**{text}**"
    return text


def bench_table(bench, runs, rows, misses):
    columns = COLUMNS[bench]
    lines = ["| Corner | " + " | ".join(heading for _, heading, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for run in runs:
        figures, failure = outcome(run)
        label = f"{bench} at {run.corner}"
        if failure:
            misses.append(f"{label}: bench failed, {failure}")
            lines.append(f"| {run.corner} | **bench failed**: {escape(failure)} |" + " |" * (len(columns) - 1))
            continue
        cells = [cell(figures, figure, decimals, rows, bench, misses, label) for figure, _, decimals in columns]
        if bench == "blocks":
            low = [name for name in HEADROOM if name in figures and figures[name] < HEADROOM_V]
            misses += [f"{label}: {name} = {figures[name]:.3f} V, under the {HEADROOM_V} V budget" for name in low]
            missing = [name for name in HEADROOM if name not in figures]
            misses += [f"{label}: {name} not printed" for name in missing]
        lines.append(f"| {run.corner} | " + " | ".join(cells) + " |")
    return lines


def table_text(runs, rows, command):
    by_bench = {bench: [run for run in runs if run.bench == bench and not run.held and run.corner in CROSSINGS]
                for bench in BENCHES}
    misses = []
    lines = [f"Generated by `{command}`; do not edit by hand.", "",
             "# Crossings", "",
             "Each bench ran once at each crossing of `larix/spice.py`, calibrated there, the PAM4 lane trained "
             "there too, with the driver wire loads doubled. The static bench holds the driver's levels at the "
             "register's reset codes. A bold figure misses a row of the specification, "
             "which a crossing must hold as a sample of the same ranges. The blocks bench's headroom figures are "
             f"held to the {HEADROOM_V} V budget of the output stack and the stage tails.", ""]
    for bench in BENCHES:
        lines += [f"## {bench.capitalize()} bench", ""]
        lines += bench_table(bench, by_bench[bench], rows, misses) + [""]

    temperature = [run for run in runs if run.corner in (TRAINED_AT, *HELD_AT)]
    lines += ["## PAM4 lane trained at 25 °C", "",
              f"The pam4 bench calibrated and trained at {TRAINED_AT} (ff, 0.735 V, 25 °C, R −15 %, C −10 %), "
              f"then ran at {' and '.join(HELD_AT)} (−40 and 105 °C) on the term and trim codes found there.", ""]
    lines += bench_table("pam4", sorted(temperature, key=lambda run: (run.corner != TRAINED_AT, run.corner)), rows,
                         misses) + [""]

    lines += ["## Misses", ""]
    lines += [f"- {escape(item)}" for item in misses] or ["- none"]
    lines += ["", "## Bench runs", "",
              "Wall and CPU time of each run, the CPU time including its ngspice and Icarus children. Up to "
              f"{RUNS_AT_ONCE} runs went at once, the blocks bench with `--workers {BLOCKS_WORKERS}`.", "",
              "| Bench | Corner | Held codes | Result | Wall (min) | CPU (min) |", "|---|---|---|---|---|---|"]
    for run in runs:
        failure = outcome(run)[1]
        held = f"term {run.held['term']}, trim {run.held['trim']}" if run.held else ""
        lines.append(f"| {run.bench} | {run.corner} | {held} | {'failed' if failure else 'ran'} "
                     f"| {minutes(run.wall_s)} | {minutes(run.cpu_s)} |")
    lines += ["", f"All runs took {minutes(sum(run.cpu_s for run in runs))} CPU minutes."]
    return "\n".join(lines) + "\n"


def save_runs(runs, command, path):
    Path(path).write_text(json.dumps({"command": command, "runs": [asdict(run) for run in runs]}, indent=1) + "\n")


def load_runs(path):
    record = json.loads(Path(path).read_text())
    if not isinstance(record, dict) or not isinstance(record.get("command"), str) or not record.get("runs"):
        raise ValueError(f"{path} holds no bench runs")
    return record["command"], [CrossingRun(**entry) for entry in record["runs"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="markdown table to write")
    parser.add_argument("--run", default=str(ROOT / "build" / "crossings"), help="run folder")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the runs already recorded in the run folder")
    parser.add_argument("--only", action="append", choices=BENCHES,
                        help="run these benches again and keep the other benches' runs recorded in the run folder")
    parser.add_argument("--at-once", type=int, default=RUNS_AT_ONCE, help="bench runs at once")
    args = parser.parse_args(argv)
    record = Path(args.run) / "runs.json"
    command = spice.recorded_command(["python3", "benches/crossings.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        if args.table_only:
            command, runs = load_runs(record)
        elif args.only:
            earlier_command, earlier = load_runs(record)
            kept = [run for run in earlier if run.bench not in args.only]
            runs = kept + run_all(args.run, args.only, args.at_once)
            command = f"{earlier_command}, then {command}"
            save_runs(runs, command, record)
        else:
            Path(args.run).mkdir(parents=True, exist_ok=True)
            runs = run_all(args.run, BENCHES, args.at_once)
            save_runs(runs, command, record)
        text = table_text(runs, spec_rows(), command)
    except (OSError, ValueError, TypeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(text)
    failed = [run.name for run in runs if outcome(run)[1]]
    for run in runs:
        print(f"{run.name}_cpu_s = {run.cpu_s:.1f}")
    if failed:
        print(f"error: bench runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
