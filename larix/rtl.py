"""Runs the calibration and level training RTL in Icarus against comparator tables."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CAL_SOURCES = [ROOT / "rtl" / "larix_cal.sv", ROOT / "rtl" / "sim" / "larix_cal_harness.sv"]
LEVEL_SOURCES = [ROOT / "rtl" / "larix_level_cal.sv", ROOT / "rtl" / "sim" / "larix_level_cal_harness.sv"]
CODES = 64
TRIM_CODES = 32
TRIM_RESET = 15
LEVEL_LIMIT = 4096

STEP = re.compile(r"step (\d+) code (\d+) up ([01])")
RESULT = re.compile(r"result code (\d+) cal_fail ([01]) steps (\d+)")
LEVEL_STEP = re.compile(r"step (\d+) search ([12]) code (\d+) high ([01])")
LEVEL_RESULT = re.compile(r"result code (\d+) level_fail ([01]) first (\d+) second (\d+) steps (\d+) clocks (\d+)")


class RtlError(RuntimeError):
    pass


@dataclass
class Calibration:
    code: int
    cal_fail: bool
    steps: int
    trace: list = field(default_factory=list)  # (code, up) at every comparator decision


@dataclass
class LevelTraining:
    code: int  # the trim register afterwards: the result, or the start code when level_fail
    level_fail: bool
    first_code: int
    second_code: int | None  # None when the first search failed and the second never ran
    steps: int
    word_clocks: int  # from the start pulse to done
    trace: list = field(default_factory=list)  # (search, code, comparator answer) at every decision


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not on the PATH")
    return path


def _check_table(up, codes=CODES, name="comparator"):
    up = list(up)
    if len(up) != codes:
        raise ValueError(f"{name} table needs {codes} entries, got {len(up)}")
    for index, value in enumerate(up):
        if value not in (True, False) or isinstance(value, float):
            raise ValueError(f"{name} entry {index} is {value!r}, not a bool")
    return [bool(value) for value in up]


def _check_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, got {value!r}")


def parse(text):
    """Calibration from the harness output; any line it does not know fails."""
    trace = []
    result = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        step = STEP.fullmatch(line)
        final = RESULT.fullmatch(line)
        if step and result is None:
            number, code, up = (int(group) for group in step.groups())
            if number != len(trace) + 1 or code >= CODES:
                raise RtlError(f"calibration step out of order: {line!r}")
            trace.append((code, bool(up)))
        elif final and result is None:
            code, fail, steps = (int(group) for group in final.groups())
            if code >= CODES:
                raise RtlError(f"calibration code out of range: {line!r}")
            result = Calibration(code, bool(fail), steps, trace)
        else:
            raise RtlError(f"unexpected calibration output: {line!r}")
    if result is None:
        raise RtlError("calibration harness printed no result")
    if result.steps != len(trace):
        raise RtlError(f"calibration reported {result.steps} steps but traced {len(trace)}")
    return result


def run_harness(top, sources, folder, arguments, parameters=()):
    """Compile a harness with Icarus, run it in folder with its plusargs, and return what it
    printed; the log is kept beside it."""
    name = top.removesuffix("_harness")
    image = folder / f"{name}.vvp"
    compile_run = subprocess.run([tool("iverilog"), "-g2012", "-s", top, *parameters, "-o", str(image)]
                                 + [str(path) for path in sources], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RtlError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise RtlError(f"vvp failed ({run.returncode}): {run.stderr.strip()}")
    return run.stdout


def calibrate(up, folder, reset_code=32, limit=1024):
    """Run larix_cal from reset_code against up (64 bools, True asks for a higher code).

    limit is the number of word clocks the search may take before the run counts as hung.
    """
    up = _check_table(up)
    _check_count("reset_code", reset_code, 0, CODES - 1)
    _check_count("limit", limit, 1, 1 << 24)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    table = folder / "comparator.mem"
    table.write_text("".join(f"{int(value)}\n" for value in up))
    text = run_harness("larix_cal_harness", CAL_SOURCES, folder, [f"+table={table}", f"+limit={limit}"],
                       [f"-Plarix_cal_harness.RESET_CODE={reset_code}"])
    return parse(text)


def parse_level(text):
    """Level training from the harness output; any line it does not know fails."""
    trace = []
    result = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        step = LEVEL_STEP.fullmatch(line)
        final = LEVEL_RESULT.fullmatch(line)
        if step and result is None:
            number, search, code, high = (int(group) for group in step.groups())
            earlier = trace[-1][0] if trace else 1
            if number != len(trace) + 1 or code >= TRIM_CODES or search < earlier:
                raise RtlError(f"level training step out of order: {line!r}")
            trace.append((search, code, bool(high)))
        elif final and result is None:
            code, fail, first, second, steps, clocks = (int(group) for group in final.groups())
            if max(code, first, second) >= TRIM_CODES:
                raise RtlError(f"level training code out of range: {line!r}")
            result = LevelTraining(code, bool(fail), first, second, steps, clocks, trace)
        else:
            raise RtlError(f"unexpected level training output: {line!r}")
    if result is None:
        raise RtlError("level training harness printed no result")
    if result.steps != len(trace):
        raise RtlError(f"level training reported {result.steps} steps but traced {len(trace)}")
    searches = {search for search, _, _ in trace}
    if 1 not in searches or (2 not in searches and not result.level_fail):
        raise RtlError(f"level training ended after searches {sorted(searches)} without level_fail")
    if 2 not in searches:
        if result.second_code != 0:
            raise RtlError(f"second search code {result.second_code} without a second search")
        result.second_code = None
    return result


def level_search(high_a, high_b, folder, start_code=TRIM_RESET, chop=False, swapped_a=None, swapped_b=None,
                 limit=LEVEL_LIMIT):
    """Run larix_level_cal from start_code against 32-entry comparator tables.

    high_a and high_b are the answers with the patterns 3, 1, 1, 1 and 0, 2, 2, 2, inputs not
    swapped, True when the low-passed pad voltage is above the trip. chop selects the second
    search with swapped inputs. swapped_a and swapped_b are the answers with the inputs swapped;
    left out, they are the inverse of high_a and high_b, which holds for a comparator without
    offset. To plant an offset, build every table from the pattern's mean with the offset added
    (answer = mean + offset > 0) and give the swapped ones as answer = -mean + offset > 0.
    limit is the number of word clocks the training may take before the run counts as hung.
    """
    tables = {"high_a": _check_table(high_a, TRIM_CODES, "high_a"),
              "high_b": _check_table(high_b, TRIM_CODES, "high_b")}
    if swapped_a is not None:
        tables["swapped_a"] = _check_table(swapped_a, TRIM_CODES, "swapped_a")
    if swapped_b is not None:
        tables["swapped_b"] = _check_table(swapped_b, TRIM_CODES, "swapped_b")
    _check_count("start_code", start_code, 0, TRIM_CODES - 1)
    _check_count("limit", limit, 1, 1 << 24)
    if chop not in (True, False) or isinstance(chop, float):
        raise ValueError(f"chop must be a bool, got {chop!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    arguments = [f"+start={start_code}", f"+chop={int(chop)}", f"+limit={limit}"]
    for name, table in tables.items():
        path = folder / f"{name}.mem"
        path.write_text("".join(f"{int(value)}\n" for value in table))
        arguments.append(f"+{name}={path}")
    text = run_harness("larix_level_cal_harness", LEVEL_SOURCES, folder, arguments)
    result = parse_level(text)
    if result.level_fail and result.code != start_code:
        raise RtlError(f"a failed training left the trim register at {result.code}, not {start_code}")
    return result


def level_train(high_a, high_b, folder, start_code=TRIM_RESET, limit=LEVEL_LIMIT):
    """Level training as the sequencer runs it (level_chop low) against 32-entry tables: high_a
    with the pattern 3, 1, 1, 1 and high_b with 0, 2, 2, 2, both with the inputs not swapped."""
    return level_search(high_a, high_b, folder, start_code=start_code, limit=limit)
