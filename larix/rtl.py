"""Runs the calibration RTL in Icarus against a comparator table."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CAL_SOURCES = [ROOT / "rtl" / "larix_cal.sv", ROOT / "rtl" / "sim" / "larix_cal_harness.sv"]
CODES = 64

STEP = re.compile(r"step (\d+) code (\d+) up ([01])")
RESULT = re.compile(r"result code (\d+) cal_fail ([01]) steps (\d+)")


class RtlError(RuntimeError):
    pass


@dataclass
class Calibration:
    code: int
    cal_fail: bool
    steps: int
    trace: list = field(default_factory=list)  # (code, up) at every comparator decision


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not on the PATH")
    return path


def _check_table(up):
    up = list(up)
    if len(up) != CODES:
        raise ValueError(f"comparator table needs {CODES} entries, got {len(up)}")
    for index, value in enumerate(up):
        if value not in (True, False) or isinstance(value, float):
            raise ValueError(f"comparator entry {index} is {value!r}, not a bool")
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
    image = folder / "larix_cal.vvp"
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "larix_cal_harness", f"-Plarix_cal_harness.RESET_CODE={reset_code}",
         "-o", str(image)] + [str(path) for path in CAL_SOURCES],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RtlError(f"iverilog failed: {compile_run.stderr.strip()}")

    run = subprocess.run([tool("vvp"), "-n", str(image), f"+table={table}", f"+limit={limit}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "larix_cal.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise RtlError(f"vvp failed ({run.returncode}): {run.stderr.strip()}")
    return parse(run.stdout)
