"""Writing and running ngspice decks for Larix on the ASAP7 models."""

import argparse
import os
import re
import resource
import shlex
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "larix.toml"
LIMITS = ROOT / "signoff" / "larix.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

# Lines that void a run even though ngspice exits 0
FATAL = re.compile(
    r"(timestep too small|simulation\(s\) aborted|transient solution failed"
    r"|singular matrix|error on line|unknown subckt|could not find|no such vector"
    r"|fatal error|unknown model|meas\w* .* failed|no such variable|cannot open)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def shown_folder(folder):
    """A run folder as a generated file records it: inside the project, relative to it, and
    elsewhere as RUN, so that no file names a folder of the machine it ran on."""
    path = Path(folder).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return "RUN"


def recorded_command(words):
    """A command line with the folder after each --run shown as shown_folder() gives it."""
    shown = []
    for index, word in enumerate(words):
        if index and words[index - 1] == "--run":
            word = shown_folder(word)
        elif word.startswith("--run="):
            word = "--run=" + shown_folder(word.partition("=")[2])
        shown.append(word)
    return " ".join(shlex.quote(word) for word in shown)


# Crossings of the specification's ranges that the locked corners do not sample, two of them
# with resistors and capacitors moving apart. Benches take them by name for runs outside the
# sign-off.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40, "params": {"rfac": 1.15, "cfac": 1.10}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 105, "params": {"rfac": 0.85, "cfac": 0.90}},
    {"name": "ss_low_rc", "process": "ss", "vdd": 0.665, "temp": 105, "params": {"rfac": 0.85, "cfac": 0.90}},
    {"name": "ff_high_rc", "process": "ff", "vdd": 0.735, "temp": -40, "params": {"rfac": 1.15, "cfac": 1.10}},
    {"name": "ss_low_r", "process": "ss", "vdd": 0.665, "temp": 105, "params": {"rfac": 0.85, "cfac": 1.10}},
    {"name": "ff_high_r", "process": "ff", "vdd": 0.735, "temp": -40, "params": {"rfac": 1.15, "cfac": 0.90}},
]


# The ff corner's supply and passives at three temperatures, for a PAM4 lane trained at 25 C and
# then run cold and hot on the codes it found there
TEMPERATURE_POINTS = [
    {"name": f"ff_{label}", "process": "ff", "vdd": 0.735, "temp": temp, "params": {"rfac": 0.85, "cfac": 0.90}}
    for label, temp in (("room", 25), ("cold", -40), ("hot", 105))
]


def corners():
    """The locked corners, then the crossings and the temperature points."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"] + CROSSINGS + TEMPERATURE_POINTS}


def header_text(name):
    entry = corners()[name]
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    lines = [
        f"* {name}",
        f".include {model}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def cell_files():
    """The leaf cells, as signoff lists them."""
    with open(CONFIG, "rb") as handle:
        names = tomllib.load(handle)["library"]["cells"]
    return [ROOT / "cells" / f"{name}.sp" for name in names]


# mux4 is built of cmos_latch cells, so it is not in the leaf list that signoff's netlist is
# made from. A deck includes it after the cells, as it includes the transmitter top.
MUX4 = ROOT / "cells" / "mux4.sp"


# ngspice runs that one bench starts at once: eight, or the machine's cores where it has fewer,
# because the sign-off already runs one bench a core
WORKERS = min(8, os.cpu_count() or 1)


# The sign-off runs the transmitter with every wire load of the driver and feedback cells
# doubled, which stands in for extraction because no analog block is drawn.
DRIVER_WIRING = 2


class Setup:
    """Where the header and cells come from: signoff's files, or our own for a local run."""

    def __init__(self, corner, folder, from_signoff=True, wiring=DRIVER_WIRING):
        self.corner = corner
        self.wiring = wiring
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER") if from_signoff else None
        netlist = os.environ.get("SIGNOFF_NETLIST") if from_signoff else None
        if header and netlist:
            self.header = Path(header).read_text()
            self.cells = Path(netlist).read_text()
        else:
            self.header = header_text(corner)
            self.cells = "\n".join(path.read_text() for path in cell_files())
        supply = os.environ.get("SIGNOFF_VDD") if from_signoff else None
        self.vdd = float(supply if supply is not None else corners()[corner]["vdd"])


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


# ngspice warns of a singular matrix on some step of gmin stepping (the internal nodes of an
# off device), then steps on and converges. Such a warning inside a pass that completed is a
# step it recovered from. Anywhere else it still voids the run.
# A pass that never completed must not borrow the end of a later one, so a pass may not hold
# another start.
GMIN_START = "Note: Starting dynamic gmin stepping\n"
GMIN_PASS = re.compile(rf"({GMIN_START})((?:(?!{GMIN_START}).)*?)(Note: Dynamic gmin stepping completed)",
                       re.DOTALL)
RECOVERED = re.compile(r"^Warning: singular matrix:[^\n]*\n", re.MULTILINE)


# A dynamic gmin pass can also fail on such a warning, and true gmin stepping or source stepping
# then finds the operating point (seen with the 397-fin bias replica's stacks at ff in the loop
# deck of one mismatch seed). The warnings of that operating point are recovered from as well,
# but only where the fallback completed.
FALLBACK = re.compile(rf"({GMIN_START})((?:(?!{GMIN_START}).)*?Warning: Dynamic gmin stepping failed\n"
                      rf"(?:(?!{GMIN_START}).)*?)(Note: (?:True gmin|Source) stepping completed)", re.DOTALL)


def without_recovered_steps(text):
    """The log with the singular-matrix warnings of completed gmin-stepping passes, and of
    operating points that a fallback found after a failed pass, taken out."""
    def drop(found):
        return found.group(1) + RECOVERED.sub("", found.group(2)) + found.group(3)

    return FALLBACK.sub(drop, GMIN_PASS.sub(drop, text))


# CPU and wall seconds of every ngspice run of this process, by deck
LEDGER = []
LEDGER_LOCK = threading.Lock()


def account(deck, cpu, wall):
    with LEDGER_LOCK:
        LEDGER.append((Path(deck).stem, cpu, wall))


def write_ledger(path):
    """One line a run, deck, CPU seconds and wall seconds, in the order the runs ended."""
    with LEDGER_LOCK:
        rows = list(LEDGER)
    Path(path).write_text("deck\tcpu_s\twall_s\n" + "".join(f"{deck}\t{cpu:.2f}\t{wall:.2f}\n"
                                                          for deck, cpu, wall in rows))
    return rows


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, ngspice and Icarus runs too."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cpu_figures(folder):
    """The bench's CPU time, with its ngspice runs apart, and their ledger written in folder."""
    rows = write_ledger(Path(folder) / "cpu.tsv")
    return {"cpu_seconds": cpu_seconds(), "ngspice_cpu_seconds": sum(row[1] for row in rows),
            "ngspice_runs": len(rows)}


# what a bench's measurement may raise when a run cannot give its figures
BENCH_ERRORS = (SimulationError, ValueError, KeyError, OSError, RuntimeError)


def print_figures(measure, folder):
    """Every figure that measure() returns, then the bench's CPU time, as name = number lines.
    An error is printed instead, and the exit status is then 1."""
    try:
        figures = measure()
    except BENCH_ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.update(cpu_figures(folder))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(deck, folder, log_name=None):
    """Run one deck in folder with one thread and fail on any sign of a void run."""
    folder = Path(folder)
    write_spiceinit(folder)
    deck = Path(deck)
    log = folder / (log_name or deck.with_suffix(".log").name)
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(
            ["ngspice", "-b", str(deck.resolve())],
            cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        # wait4 gives this run's own CPU time, where RUSAGE_CHILDREN would mix the runs of a pool
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    account(deck, usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode}, see {log}")
    bad = FATAL.search(without_recovered_steps(text))
    if bad:
        raise SimulationError(f"ngspice reported '{bad.group(0)}', see {log}")
    if "larix run complete" not in text:
        raise SimulationError(f"ngspice stopped before the end of the deck, see {log}")
    return text


def read_figures(text):
    """name = number lines, as the decks print them."""
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


def standalone(deck, corner, folder, extra=()):
    """A block deck with the corner header, every cell and mux4 placed in front of it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(deck).read_text()
    title, _, rest = body.partition("\n")
    parts = [title, header_text(corner)]
    parts += [f".include {path}" for path in [*cell_files(), MUX4]]
    parts += [f".include {path}" for path in extra]
    parts.append(rest)
    target = folder / Path(deck).name
    if target.resolve() == Path(deck).resolve():
        raise ValueError(f"{deck} lies in its own run folder and would be overwritten")
    target.write_text("\n".join(parts))
    return run(target, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--include", action="append", default=[], help="more files, such as the top or the channel")
    args = parser.parse_args(argv)
    try:
        text = standalone(args.deck, args.corner, args.run, [Path(p).resolve() for p in args.include])
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in read_figures(text).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
