#!/usr/bin/env python3
"""Scan of the 8 GHz clock's phase against the 2 GHz phases on the transistor transmitter."""

import argparse
import json
import math
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import codes, measure, prbs, spice, waveform  # noqa: E402
from larix.lane import (CHANNEL, CLOCK_DELAY, CLOCK_PERIOD, DRIVER_PATH, FIRST_PHASE, MAX_STEP, TOP_FILES, UI,  # noqa: E402
                        deck_head, transmitter)

CORNERS = ("tt", "ss", "ff")

# Codes that the calibration RTL found on the replica at each locked corner in the sign-off
# runs. The scan takes them as they stand so that it runs no calibration of its own.
TERM_CODES = {"tt": 27, "ss": 43, "ff": 11}

# Delays are in ps from here on. The grid covers one clock period, centred on the working point.
WORKING_PS = round(CLOCK_DELAY * 1e12, 3)
GRID_STEP_PS = 5.0
GRID_PS = [WORKING_PS + GRID_STEP_PS * k for k in range(-12, 13)]
BISECTIONS = 3
PLAN_WINDOW_PS = 31.0

# 8 PRBS7 bits a lane after a lead-in of three lane words
LEAD_BITS = 24
CHECKED_BITS = 64
MAX_LATENCY = 16
PHASES = 64

WORKERS = 4
DATA = "phasescan.dat"
PROBES = ["vpad", "edata", "odata", "clock"]
DOC = ROOT / "doc" / "phase_scan.md"
PLOT = ROOT / "doc" / "plots" / "phase_scan.png"


@dataclass
class Point:
    corner: str
    delay_ps: float
    errors: int | None
    checked: int
    latency_ui: float | None = None
    eye_height_mv: float | None = None
    eye_width_ui: float | None = None
    data_offset_ps: float | None = None
    stage: str = "grid"
    reason: str = ""
    note: str = ""

    @property
    def passed(self):
        return self.errors == 0 and not self.reason


# Bits

def sent_bits():
    total = LEAD_BITS + CHECKED_BITS + MAX_LATENCY + 8
    total += -total % 8
    return prbs.prbs7(total)


def check_bits(time_s, vpad, bits, first, checked=CHECKED_BITS, max_latency=MAX_LATENCY, phases=PHASES):
    """Fewest bits in error over sampling phases a UI, each phase at its own best latency.

    Returns the errors, the latency in UI of the middle of the longest run of best phases, and
    the first sampling instant there.
    """
    sent = np.asarray(bits[LEAD_BITS:LEAD_BITS + checked])
    fewest, middle = measure.best_sampling(time_s, vpad, UI, first, sent, max_latency, phases)
    return fewest, middle, first + middle * UI


def data_offset(time_s, data, clock, period=CLOCK_PERIOD):
    """Mean time of the data crossings from the middle of the low half of the clock, wrapped
    into one period around it, and the spread of those times."""
    data_times = crossings(time_s, data)
    falls = crossings(time_s, clock, sense=-1)
    if data_times.size == 0 or falls.size < 2:
        raise ValueError("too few crossings of the data or the clock to place the data")
    inside = (data_times > falls[0]) & (data_times < falls[-1])
    if not inside.any():
        raise ValueError("no data crossing between two falls of the clock")
    data_times = data_times[inside]
    previous = falls[np.searchsorted(falls, data_times) - 1]
    offsets = data_times - previous - period / 4
    angle = 2 * np.pi * offsets / period
    mean = math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) * period / (2 * np.pi)
    wrapped = (offsets - mean + period / 2) % period - period / 2
    return float(mean), float(wrapped.max() - wrapped.min())


def crossings(time_s, value, sense=0):
    """Interpolated 0 V crossings, rising only for sense 1 and falling only for sense -1."""
    times, senses = measure.crossings(time_s, value)
    return times if not sense else times[senses == sense]


# Margins

def bracket(points, working, direction):
    """Last passing and first failing delay met when walking from the working point.

    points maps delay to pass (True) or fail. The walk goes later for direction +1 and earlier
    for -1, and stops at the first failure. Returns (None, None) when the working point fails
    and (last, None) when no failing point lies on that side.
    """
    if not points.get(working, False):
        return None, None
    side = sorted((delay for delay in points if (delay - working) * direction > 0),
                  key=lambda delay: abs(delay - working))
    last = working
    for delay in side:
        if not points[delay]:
            return last, delay
        last = delay
    return last, None


def margin(points, working, direction):
    """Distance from the working point to the first failing delay on one side, or None."""
    _, failing = bracket(points, working, direction)
    if failing is None:
        return None
    return abs(failing - working)


def bisect(judge, passing, failing, steps=BISECTIONS):
    """Narrow a pass-fail bracket by a fixed count of halvings, judge(delay) giving pass or fail."""
    for _ in range(steps):
        middle = 0.5 * (passing + failing)
        if judge(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


# Runs

def deck(setup, bits, settings, delay, stop):
    return f"""{deck_head(setup, f"Larix phase scan, 8 GHz clock {delay * 1e12:.3f} ps after c0", [*TOP_FILES, CHANNEL[1]])}
{transmitter(setup, bits, settings, clock_delay=delay)}
* pads and the receiving chip's input, no channel
Cpadp padp 0 {{200f*cfac}}
Cpadn padn 0 {{200f*cfac}}
Xreceiver padp padn 0 receiver_input

.control
tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
let vpad = v(padp) - v(padn)
let edata = v({DRIVER_PATH}.ep) - v({DRIVER_PATH}.en)
let odata = v({DRIVER_PATH}.op) - v({DRIVER_PATH}.on)
let clock = v({DRIVER_PATH}.ckp) - v({DRIVER_PATH}.ckn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {DATA} {" ".join(PROBES)}
echo "larix run complete"
.endc
.end
"""


def corner_settings(corner):
    from larix import model

    return dict(codes.defaults(), term=TERM_CODES[corner], ffe=model.read_code_file())


def judge_run(data, bits):
    """Bits in error decide the point. The data offset and the pad eye are only recorded, so a
    failure to measure them is a note on the point."""
    time_s = data["time"]
    first = FIRST_PHASE + LEAD_BITS * UI
    errors, latency, centre = check_bits(time_s, data["vpad"], bits, first)
    point = {"errors": errors, "latency_ui": latency}
    notes = []

    # E and O change together, so the mean of both is the data's place against the clock
    window = time_s >= first
    try:
        offsets = [data_offset(time_s[window], data[name][window], data["clock"][window])[0]
                   for name in ("edata", "odata")]
        point["data_offset_ps"] = 0.5 * sum(offsets) * 1e12
    except ValueError as error:
        notes.append(f"no data offset: {error}")

    if errors == 0:
        try:
            found = measure.eye(time_s, data["vpad"], UI, centre, bits[LEAD_BITS:LEAD_BITS + CHECKED_BITS])
            point["eye_height_mv"] = found.height * 1e3
            point["eye_width_ui"] = found.width
        except ValueError as error:
            notes.append(f"no pad eye: {error}")
    point["note"] = "; ".join(notes)
    return point


def run_point(corner, delay_ps, run_folder, stage="grid"):
    """One transient at one clock delay. A run that fails is a failing point with its reason."""
    delay_ps = round(float(delay_ps), 4)
    folder = Path(run_folder) / corner / f"delay_{delay_ps:08.3f}ps"
    setup = spice.Setup(corner, folder, from_signoff=False)
    bits = sent_bits()
    stop = FIRST_PHASE + len(bits) * UI
    path = folder / "phasescan.sp"
    path.write_text(deck(setup, bits, corner_settings(corner), delay_ps * 1e-12, stop))
    point = Point(corner, delay_ps, None, CHECKED_BITS, stage=stage)
    try:
        spice.run(path, folder)
        data = waveform.read_wrdata(folder / DATA, PROBES)
        for name, value in judge_run(data, bits).items():
            setattr(point, name, value)
    except (spice.SimulationError, ValueError, OSError) as error:
        point.reason = str(error)
    return point


def scan(corners, run_folder, workers=WORKERS):
    """Every grid point of every corner, then the bisection on each side of each corner."""
    points = []
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(run_point, corner, delay, run_folder) for corner in corners for delay in GRID_PS]
        points += [job.result() for job in jobs]

        def refine(corner, direction):
            found = {point.delay_ps: point.passed for point in points if point.corner == corner}
            passing, failing = bracket(found, WORKING_PS, direction)
            if passing is None or failing is None:
                return []
            refined = []

            def judge(delay):
                point = pool.submit(run_point, corner, delay, run_folder, "bisection").result()
                refined.append(point)
                return point.passed

            bisect(judge, passing, failing)
            return refined

        # Each side is a chain of runs one after another, so the chains run on their own
        # threads and share the pool of ngspice runs.
        with ThreadPoolExecutor(2 * len(corners)) as chains:
            jobs = [chains.submit(refine, corner, direction) for corner in corners for direction in (-1, 1)]
            for job in jobs:
                points += job.result()
    return points


# Results

@dataclass
class Summary:
    corner: str
    early_pass_ps: float | None
    early_fail_ps: float | None
    late_pass_ps: float | None
    late_fail_ps: float | None
    early_margin_ps: float | None
    late_margin_ps: float | None


def summarise(points, corner):
    found = {point.delay_ps: point.passed for point in points if point.corner == corner}
    early = bracket(found, WORKING_PS, -1)
    late = bracket(found, WORKING_PS, 1)
    return Summary(corner, *early, *late, margin(found, WORKING_PS, -1), margin(found, WORKING_PS, 1))


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def margin_text(summary, side):
    value = getattr(summary, f"{side}_margin_ps")
    if value is not None:
        return f"{value:.2f}"
    if summary.early_pass_ps is None:
        return "none, the working point fails"
    last = getattr(summary, f"{side}_pass_ps")
    return f"over {abs(last - WORKING_PS):.2f}, no failure in the scan"


def document(points, record):
    summaries = [summarise(points, corner) for corner in record["corners"]]
    lines = [f"Generated by `{record['command']}` on commit {record['commit']}; do not edit by hand.", "",
             "# Phase scan of the 8 GHz clock", "",
             f"Each point is one transient of the whole transistor transmitter (`tx/larix_tx.sp`) into "
             f"200 fF × cfac on each pad and the receiving chip's 100 Ω, without the channel, with the driver "
             f"wire loads ×{spice.DRIVER_WIRING}. The lane bench's sources drive it, except that the 8 GHz "
             f"clock rises the given delay after c0 (the lane uses {WORKING_PS:.0f} ps). A point "
             f"passes when none of {CHECKED_BITS} PRBS7 bits after a {LEAD_BITS}-bit lead-in differs from the "
             f"bits sent at the pads, at the best of {PHASES} sampling phases a UI and the best latency. "
             f"The grid steps {GRID_STEP_PS:.0f} ps over one clock period, and each side of the working "
             f"point is then narrowed by {BISECTIONS} bisections. A margin is the distance from "
             f"{WORKING_PS:.0f} ps to the first failing delay on that side. The plan allows "
             f"±{PLAN_WINDOW_PS:.0f} ps.", "",
             "| Corner | Term code | No errors from (ps) | to (ps) | Earlier margin (ps) | Later margin (ps) "
             f"| Plan ±{PLAN_WINDOW_PS:.0f} ps met | Data offset at the working point (ps) "
             "| Pad eye at the working point |",
             "|---|---|---|---|---|---|---|---|---|"]
    by_corner = {(point.corner, point.delay_ps): point for point in points}
    for summary in summaries:
        working = by_corner.get((summary.corner, WORKING_PS))
        met = (summary.early_margin_ps is not None and summary.late_margin_ps is not None
               and min(summary.early_margin_ps, summary.late_margin_ps) >= PLAN_WINDOW_PS)
        eye = ""
        if working is not None and working.eye_height_mv is not None:
            eye = f"{working.eye_height_mv:.0f} mVppd, {working.eye_width_ui:.3f} UI"
        offset = number(working.data_offset_ps if working else None, 1)
        lines.append(f"| {summary.corner} | {TERM_CODES[summary.corner]} | {number(summary.early_pass_ps, 3)} "
                     f"| {number(summary.late_pass_ps, 3)} | {margin_text(summary, 'early')} "
                     f"| {margin_text(summary, 'late')} | {'yes' if met else '**no**'} | {offset} | {eye} |")
    lines += ["", "The data offset is the mean time at which E and O cross at the inputs of the retiming "
              "latches, from the middle of the low half of the clock at the latches' clock pins. Positive "
              "means later. The pad eye is the eye of the checked bits at the pads.", ""]

    for corner in record["corners"]:
        lines += [f"## {corner}", "",
                  "| Clock delay (ps) | Stage | Bits in error | Latency (UI) | Data offset (ps) "
                  "| Pad eye height (mVppd) | Pad eye width (UI) | Note |",
                  "|---|---|---|---|---|---|---|---|"]
        for point in sorted((p for p in points if p.corner == corner), key=lambda p: p.delay_ps):
            errors = "" if point.errors is None else f"{point.errors} of {point.checked}"
            notes = ["working point"] if point.delay_ps == WORKING_PS else []
            notes += [f"not judged, {point.reason}"] if point.reason else []
            notes += [point.note] if point.note else []
            note = "; ".join(notes).replace("|", "\\|").replace("\n", " ")
            lines.append(f"| {point.delay_ps:.3f} | {point.stage} | {errors} | {number(point.latency_ui, 3)} "
                         f"| {number(point.data_offset_ps, 1)} | {number(point.eye_height_mv, 1)} "
                         f"| {number(point.eye_width_ui, 3)} | {note} |")
        lines.append("")

    lines += [f"The scan ran {len(points)} transients, at most {record['workers']} at once, in "
              f"{record['wall_s'] / 60:.1f} minutes of wall time and {record['cpu_s'] / 60:.1f} CPU minutes, "
              f"ngspice included."]
    return "\n".join(lines) + "\n"


def plot(points, corners, path, commit):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 5.2), dpi=80)
    FigureCanvasAgg(figure)
    errors_axes, eye_axes = figure.subplots(2, 1, sharex=True)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for corner in corners:
        mine = sorted((p for p in points if p.corner == corner), key=lambda p: p.delay_ps)
        delays = [p.delay_ps for p in mine]
        # a run that could not be judged is drawn as all bits wrong
        errors = [p.checked if p.errors is None else p.errors for p in mine]
        errors_axes.plot(delays, errors, marker="o", markersize=3, linewidth=1, color=colours.get(corner),
                         label=corner)
        passing = [p for p in mine if p.eye_width_ui is not None]
        eye_axes.plot([p.delay_ps for p in passing], [p.eye_width_ui for p in passing], marker="o", markersize=3,
                      linewidth=1, color=colours.get(corner), label=corner)
    working = WORKING_PS
    for axes in (errors_axes, eye_axes):
        axes.axvline(working, color="black", linewidth=1)
        axes.axvspan(working - PLAN_WINDOW_PS, working + PLAN_WINDOW_PS, color="grey", alpha=0.15, linewidth=0)
        axes.grid(True, linewidth=0.3)
    errors_axes.set_ylabel(f"bits in error, of {CHECKED_BITS}")
    errors_axes.set_title(f"benches/phasescan.py on {commit}: working point {working:.0f} ps, "
                          f"plan ±{PLAN_WINDOW_PS:.0f} ps shaded", fontsize=9)
    errors_axes.legend(fontsize=8, loc="upper center")
    eye_axes.set_ylabel("pad eye width (UI)")
    eye_axes.set_xlabel("8 GHz clock delay after c0 (ps)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    return path


def commit_name():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise OSError(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def save(points, record, path):
    Path(path).write_text(json.dumps({**record, "points": [asdict(point) for point in points]}, indent=1) + "\n")


def load(path):
    record = json.loads(Path(path).read_text())
    points = [Point(**entry) for entry in record.pop("points")]
    return points, record


def print_figures(points, corners):
    for corner in corners:
        summary = summarise(points, corner)
        for name in ("early_pass_ps", "late_pass_ps", "early_margin_ps", "late_margin_ps"):
            value = getattr(summary, name)
            print(f"{corner}_{name} = {value:.4g}" if value is not None else f"{corner}_{name} = nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--delay", type=float, help="run this one delay in ps and print its figures")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--doc", default=str(DOC), help="results to write")
    parser.add_argument("--plot", default=str(PLOT), help="plot to write")
    parser.add_argument("--doc-only", action="store_true", help="write the results from the run folder's record")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")
    record_path = Path(args.run) / "scan.json"

    if args.delay is not None:
        point = run_point(args.corners[0], args.delay, args.run, "single")
        for name, value in asdict(point).items():
            print(f"{name} = {value}")
        return 0 if not point.reason else 1

    try:
        if args.doc_only:
            points, record = load(record_path)
        else:
            record = {"command": spice.recorded_command(["python3", "benches/phasescan.py",
                                                         *(argv if argv is not None else sys.argv[1:])]),
                      "commit": commit_name(), "corners": args.corners, "workers": args.workers,
                      "run": str(args.run)}
            Path(args.run).mkdir(parents=True, exist_ok=True)
            started = time.monotonic()
            points = scan(args.corners, args.run, args.workers)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            record["wall_s"] = time.monotonic() - started
            record["cpu_s"] = usage.ru_utime + usage.ru_stime
            save(points, record, record_path)
        Path(args.doc).write_text(document(points, record))
        plot(points, record["corners"], args.plot, record["commit"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(points, record["corners"])
    print(f"wall_s = {record['wall_s']:.1f}")
    print(f"cpu_s = {record['cpu_s']:.1f}")
    failed = [f"{p.corner} at {p.delay_ps:.3f} ps" for p in points if p.reason]
    if failed:
        print(f"error: runs that could not be judged: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
