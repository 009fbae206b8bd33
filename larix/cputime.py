"""Start, wall time and CPU time of every run in a sign-off's run folder."""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

CPU_LINE = re.compile(r"^cpu_seconds = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class Run(NamedTuple):
    name: str
    start_s: float
    wall_s: float
    cpu_s: float
    decks: dict


def deck_kinds(folder):
    """CPU seconds of the ngspice runs of one bench run, by deck name, from its cpu.tsv."""
    path = Path(folder) / "cpu.tsv"
    if not path.is_file():
        return {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != ["deck", "cpu_s", "wall_s"]:
        raise ValueError(f"{path} has no header of deck, cpu_s and wall_s")
    kinds = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        kinds[fields[0]] = kinds.get(fields[0], 0.0) + float(fields[1])
    return kinds


def read_run(folder, root):
    """One bench run: its folder's first and last file times and the CPU that its log states."""
    folder = Path(folder)
    log = folder / "command.log"
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log} states its CPU time {len(found)} times, not once")
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return Run(folder.relative_to(root).as_posix(), min(times), max(times) - min(times), float(found[0]),
               deck_kinds(folder))


def read_runs(root):
    """Every bench run under a sign-off's run folder, the faults' reruns among them, by start."""
    root = Path(root)
    logs = sorted(root.rglob("command.log"))
    if not logs:
        raise ValueError(f"no bench run under {root}")
    runs = sorted((read_run(log.parent, root) for log in logs), key=lambda run: run.start_s)
    first = runs[0].start_s
    return [run._replace(start_s=run.start_s - first) for run in runs]


def table(runs):
    rows = ["| Run | Started (min) | Wall (min) | CPU (s) |", "|---|---|---|---|"]
    rows += [f"| {run.name} | {run.start_s / 60:.1f} | {run.wall_s / 60:.1f} | {run.cpu_s:.0f} |" for run in runs]
    faults = sum(run.cpu_s for run in runs if run.name.startswith("faults/"))
    total = sum(run.cpu_s for run in runs)
    end = max(run.start_s + run.wall_s for run in runs)
    rows += ["", f"Benches {(total - faults) / 60:.1f} CPU-minutes, faults {faults / 60:.1f}, "
                 f"total {total / 60:.1f}, last run ended {end / 60:.1f} minutes after the first began."]
    return "\n".join(rows)


def kinds_table(runs, count):
    """The ngspice decks of the heaviest runs, by kind."""
    rows = ["| Run | Deck | CPU (s) |", "|---|---|---|"]
    for run in sorted(runs, key=lambda run: -run.cpu_s)[:count]:
        for deck, cpu in sorted(run.decks.items(), key=lambda item: -item[1]):
            rows.append(f"| {run.name} | {deck} | {cpu:.0f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder of a whole signoff run, such as build/signoff/larix")
    parser.add_argument("--heaviest", type=int, default=3, help="runs whose decks are listed by kind")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    print()
    print(kinds_table(runs, args.heaviest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
