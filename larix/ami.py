"""IBIS-AMI model of the Larix transmitter: the FFE filter fits of both modes, the library and the AMI eyes."""

import argparse
import ctypes
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from larix import calibration, codes, measure, model, pam4, spice, waveform
from larix.lane import CHECKED_BITS, FIRST_PHASE, LEAD_BITS, UI

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
HEADER = VIEWS / "ami" / "larix_tx_taps.h"
FIT_FILE = VIEWS / "ami" / "larix_tx_fit.toml"
PAM4_HEADER = VIEWS / "ami" / "larix_tx_pam4.h"
PAM4_FIT_FILE = VIEWS / "ami" / "larix_tx_pam4_fit.toml"
PAM4_COMMAND = "python3 benches/pam4_lane.py ami-fit"
LIBRARY = VIEWS / "larix_tx_x86_64.so"
AMI_FILE = VIEWS / "larix_tx.ami"
COMMAND = "python3 -m larix.ami fit"

ROOT_NAME = "larix_tx"
CODE_NAME = "ffe_code"
CORNER_NAME = "corner"
MODE_NAME = "mode"
MODULATION_NAME = "Modulation"
PAM4_CODE_NAME = "pam4_ffe_code"
TRIM_NAME = "trim_code"
CORNERS = ("tt", "ss", "ff")

# IBIS names its corners typical, minimum (slow) and maximum (fast)
IBIS_CORNERS = {"tt": "typ", "ss": "min", "ff": "max"}
FFE_CODES = tuple(range(8))
TRIM_CODES = 32

# What an EDA tool sends for PAM4 symbols 0 to 3 in AMI_GetWave's stimulus
STIMULUS_LEVELS = np.array([-0.5, -1 / 6, 1 / 6, 0.5])
RUN_FILE = "run.toml"

# Fit of each code against code 0: the main impulse may come up to an eighth of a UI later and
# the tap lies within half a UI of one bit later
MAIN_SPAN = UI / 8
TAP_SPAN = UI / 2

# The planned tap: a quarter of the pad current at code 7, in equal steps, one UI after the main
PLANNED_TAP_AT_CODE7 = 0.25

# The AMI eye runs on the model's own far-end grid, so that the two eyes differ only by the filter
EYE_SAMPLES_PER_UI = model.EYE_SAMPLES_PER_UI


# Transistor pulse runs

@dataclass
class CornerRun:
    corner: str
    term: int
    wiring: float
    pulses: dict


def run_corner(corner, folder, workers=2):
    """Calibrated termination code and the pulse run of every FFE code at one corner."""
    folder = Path(folder)
    setup = spice.Setup(corner, folder, from_signoff=False)
    _, found = calibration.calibrate(setup, folder / "calibration")
    if found.cal_fail:
        raise ValueError(f"calibration failed at {corner}, stopped at code {found.code}")
    settings = dict(codes.defaults(), term=found.code)
    pulses = model.run_pulses(setup, folder / "pulses", settings, FFE_CODES, workers)
    (folder / RUN_FILE).write_text(f'corner = "{corner}"\nterm = {found.code}\nwiring = {setup.wiring:g}\n')
    return CornerRun(corner, found.code, setup.wiring, pulses)


def read_corner(folder):
    """The pulse runs of an earlier fit, extracted again from their waveforms."""
    folder = Path(folder)
    if not (folder / RUN_FILE).is_file():
        raise ValueError(f"no finished pulse runs in {folder}")
    with open(folder / RUN_FILE, "rb") as handle:
        record = tomllib.load(handle)
    bits = model.pulse_pattern()
    pulses = {}
    for code in FFE_CODES:
        data = waveform.read_wrdata(folder / "pulses" / f"ffe{code}" / "pulse.dat", ["vpad", "ipad", "vfar"])
        pulses[code] = model.extract_pulse(code, bits, data["time"], data["vpad"], data["ipad"], data["vfar"])
    return CornerRun(record["corner"], int(record["term"]), float(record["wiring"]), pulses)


# Fit of the filter

@dataclass
class CodeFit:
    """g_k(t) = main_weight * delta(t - main_time) + tap_weight * delta(t - tap_time), against code 0."""

    code: int
    main_time: float
    main_weight: float
    tap_time: float
    tap_weight: float
    residual_v: list

    def impulses(self):
        return [(self.main_time, self.main_weight), (self.tap_time, self.tap_weight)]


def bit_clock_response(pulse):
    """Launched single-bit response on times from the bit clock, so that every code shares one origin."""
    begin = pulse.bit_times[0] - FIRST_PHASE
    return pulse.response_time + begin, pulse.response


class Delayer:
    """A response that can be delayed by any time, a cubic spline through its samples and zero outside them."""

    def __init__(self, time, value):
        self.start, self.stop = time[0], time[-1]
        self.spline = CubicSpline(time, value)

    def __call__(self, at, delay):
        shifted = np.asarray(at, dtype=float) - delay
        result = self.spline(shifted)
        result[(shifted < self.start) | (shifted > self.stop)] = 0.0
        return result


def fit_code(references, pulses, code):
    """Main and tap of the filter that maps each code-0 response onto the same corner's code-k one.

    One filter is fitted to every pair given, by least squares over all of them. The weights are
    linear in the fit, so they are solved for each pair of delays, and the delays are found on
    a 0.25 ps grid first and then refined.
    """
    delayers = [Delayer(*bit_clock_response(reference)) for reference in references]
    targets = [bit_clock_response(pulse) for pulse in pulses]
    value = np.concatenate([target[1] for target in targets])

    def columns(delays):
        return np.column_stack([
            np.concatenate([delayer(time, delay) for delayer, (time, _) in zip(delayers, targets)])
            for delay in delays])

    def residual(delays):
        matrix = columns(delays)
        weights, *_ = np.linalg.lstsq(matrix, value, rcond=None)
        return value - matrix @ weights

    # Delays are searched in ps, because the solver's difference steps are relative to one unit
    def residual_ps(delays_ps):
        return residual(np.asarray(delays_ps) * 1e-12)

    grid = 0.25
    lower, upper = np.array([0.0, (UI - TAP_SPAN) * 1e12]), np.array([MAIN_SPAN * 1e12, (UI + TAP_SPAN) * 1e12])
    mains = np.arange(lower[0], upper[0] + grid / 2, grid)
    taps = np.arange(lower[1], upper[1] + grid / 2, grid)
    costs = np.array([[np.sum(residual_ps((main, tap)) ** 2) for tap in taps] for main in mains])
    row, column = np.unravel_index(int(np.argmin(costs)), costs.shape)
    found = least_squares(residual_ps, [mains[row], taps[column]], bounds=(lower, upper), xtol=1e-10)
    if not found.success:
        raise ValueError(f"the fit of FFE code {code} did not converge: {found.message}")
    delays = np.round(found.x, 4) * 1e-12
    matrix = columns(delays)
    weights, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    weights = np.round(weights, 9)
    rest = value - matrix @ weights
    sizes = np.cumsum([0] + [target[1].size for target in targets])
    residuals = [float(np.sqrt(np.mean(rest[start:stop] ** 2))) for start, stop in zip(sizes[:-1], sizes[1:])]
    return CodeFit(code, float(delays[0]), float(weights[0]), float(delays[1]), float(weights[1]), residuals)


def fit_codes(runs):
    """One filter a code over every run given. Code 0 is the identity, because the IBIS buffer is code 0."""
    fits = {0: CodeFit(0, 0.0, 1.0, UI, 0.0, [0.0] * len(runs))}
    for code in FFE_CODES[1:]:
        fits[code] = fit_code([run.pulses[0] for run in runs], [run.pulses[code] for run in runs], code)
    return fits


# Header and fit record

def filter_values(fits):
    """(time, weight) of the main and the tap of every code, in code order."""
    return [[(fits[code].main_time, fits[code].main_weight), (fits[code].tap_time, fits[code].tap_weight)]
            for code in FFE_CODES]


def digest(values):
    """SHA-256 of the filter's numbers, corner by corner, as the header writes them."""
    text = "|".join(corner + ";" + ";".join(",".join(f"{time!r}:{weight!r}" for time, weight in code)
                                            for code in values[corner]) for corner in values)
    return hashlib.sha256(text.encode()).hexdigest()


def header_text(values, default_code, command=COMMAND):
    """The C++ header of the filter of every corner and code. values maps a corner to its codes."""
    corners = list(values)
    names = ", ".join(f'"{corner}"' for corner in corners)
    lines = [
        f"// Generated by {command}; do not edit by hand.",
        f"// Fitted from the transistor pulse runs at {', '.join(corners)}, FFE codes 0 to {len(FFE_CODES) - 1},",
        "// schematic, driver wire loads ×2. Times in seconds from the code-0 edge.",
        f"// Filter digest {digest(values)}",
        "#ifndef LARIX_TX_TAPS_H",
        "#define LARIX_TX_TAPS_H",
        "",
        "namespace larix_tx_taps {",
        "",
        f"inline constexpr double kUnitInterval = {UI!r};",
        f"inline constexpr int kCodes = {len(FFE_CODES)};",
        f"inline constexpr int kCorners = {len(corners)};",
        f"inline constexpr int kDefaultCode = {default_code};",
        "inline constexpr int kDefaultCorner = 0;",
        f"inline constexpr const char* kCornerNames[kCorners] = {{{names}}};",
        "",
        "struct Impulse {",
        "    double time;",
        "    double weight;",
        "};",
        "",
        "// main, then tap, of each code",
        "inline constexpr Impulse kFilter[kCorners][kCodes][2] = {",
    ]
    lines += filter_rows(values)
    lines += ["};", "", "}  // namespace larix_tx_taps", "", "#endif", ""]
    return "\n".join(lines)


def filter_rows(values):
    """Header rows of the main and tap impulses of every corner and code."""
    lines = []
    for corner in values:
        lines.append(f"    {{  // {corner}")
        for code, impulses in enumerate(values[corner]):
            pair = ", ".join(f"{{{time!r}, {weight!r}}}" for time, weight in impulses)
            lines.append(f"        {{{pair}}},  // {corner} code {code}")
        lines.append("    },")
    return lines


HEADER_ROW = re.compile(r"^\s*\{\{([^,]+), ([^}]+)\}, \{([^,]+), ([^}]+)\}\},\s*// (\w+) code (\d+)$", re.MULTILINE)


def read_header(path=HEADER):
    """The filter values, by corner, and the digest that a generated header holds."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no tap header at {path}")
    text = path.read_text()
    found = re.search(r"^// Filter digest ([0-9a-f]{64})$", text, re.MULTILINE)
    rows = HEADER_ROW.findall(text)
    if not rows or not found:
        raise ValueError(f"{path} holds no filter rows or no digest")
    values = {}
    for row in rows:
        codes_so_far = values.setdefault(row[4], [])
        if int(row[5]) != len(codes_so_far):
            raise ValueError(f"{path} does not list the codes of {row[4]} in order from 0")
        codes_so_far.append([(float(row[0]), float(row[1])), (float(row[2]), float(row[3]))])
    if any(len(codes_so_far) != len(FFE_CODES) for codes_so_far in values.values()):
        raise ValueError(f"{path} does not hold {len(FFE_CODES)} codes at every corner")
    return values, found.group(1)


def fit_record(runs, sets, standin, command=COMMAND):
    """The fit file: the filter of each corner, which the header carries, and the fit over all corners."""
    values = {corner: filter_values(sets[corner]) for corner in runs}
    lines = [f"# Generated by {command}; do not edit by hand.",
             "# Transistor pulse runs, schematic, driver wire loads ×2. Times in seconds from the code-0 edge,",
             "# weights against the code-0 response, residuals in volts rms. The header carries each corner's",
             "# own fit; the fit named all, one filter over the three corners, is kept for comparison.",
             f'corners = [{", ".join(repr(corner) for corner in runs)}]',
             f'digest = "{digest(values)}"', ""]
    for corner, run in runs.items():
        residuals = ", ".join(repr(float(run.pulses[code].residual_v)) for code in FFE_CODES)
        lines += [f"[run.{corner}]", f"term = {run.term}", f"wiring = {run.wiring:g}",
                  f"code0_peak_v = {float(run.pulses[0].response.max())!r}", f"pulse_residual_v = [{residuals}]", ""]
    for name, fits in sets.items():
        lines += fit_lines(name, fits)
    for name, figures in standin.items():
        lines += [f"[standin.{name}]"] + [f"{key} = {value!r}" for key, value in figures.items()] + [""]
    return "\n".join(lines)


def read_fit_file(path=FIT_FILE):
    """The record and the filter values, by corner, that it says the header carries."""
    record = load_record(path, "fit record")
    try:
        values = {corner: record_filter(record["fit"][corner]) for corner in record["corners"]}
    except KeyError as error:
        raise ValueError(f"{path} lacks {error}") from None
    return record, values


def fit_lines(name, fits):
    """Record lines of every code's fit under one name."""
    lines = []
    for code in FFE_CODES:
        found = fits[code]
        lines += [f"[fit.{name}.{code}]",
                  f"main_time = {found.main_time!r}", f"main_weight = {found.main_weight!r}",
                  f"tap_time = {found.tap_time!r}", f"tap_weight = {found.tap_weight!r}",
                  f"residual_v = [{', '.join(repr(value) for value in found.residual_v)}]", ""]
    return lines


def record_filter(fits):
    """The main and tap impulses of every code from one name's fits in a record."""
    return [[(fits[str(code)]["main_time"], fits[str(code)]["main_weight"]),
             (fits[str(code)]["tap_time"], fits[str(code)]["tap_weight"])] for code in FFE_CODES]


def load_record(path, what):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {what} at {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# PAM4 fit

@dataclass
class Pam4Corner:
    """The PAM4 fit of one corner: a filter a PAM4 FFE code against the NRZ code-0 response, and
    the held levels of every trim code in volts (table_v) and in units of the outer span at the
    default trim code (levels)."""

    corner: str
    term: int
    wiring: float
    fits: dict
    table_v: np.ndarray
    levels: np.ndarray
    peak_v: float


def level_placement(table, reference):
    """Held levels of every trim code, one row a code and symbol 0 first, in units of the outer
    span at the reference code."""
    table = np.asarray(table, dtype=float)
    if table.shape != (TRIM_CODES, STIMULUS_LEVELS.size):
        raise ValueError(f"the level table must be {TRIM_CODES} codes of {STIMULUS_LEVELS.size} levels, "
                         f"got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("the level table holds NaN or an infinite value")
    falling = np.flatnonzero(~np.all(np.diff(table, axis=1) > 0, axis=1))
    if falling.size:
        raise ValueError(f"the levels do not rise at trim code {int(falling[0])}")
    return table / (table[reference, -1] - table[reference, 0])


def fit_pam4_codes(reference, pulses):
    """A filter a PAM4 FFE code that maps the NRZ code-0 response, the IBIS buffer's own edge,
    onto the response of both segments in PAM4 drive at that code. Code 0 is fitted too, since
    the PAM4 drive's outer step is not exactly the NRZ one."""
    if getattr(reference, "mode", "nrz") != "nrz" or reference.code != 0:
        raise ValueError("the reference of the PAM4 fit must be the NRZ run at FFE code 0")
    fits = {}
    for code in FFE_CODES:
        if code not in pulses:
            raise ValueError(f"no PAM4 pulse run at FFE code {code}")
        if getattr(pulses[code], "mode", None) != "pam4":
            raise ValueError(f"the pulse of FFE code {code} was not run in PAM4 drive")
        fits[code] = fit_code([reference], [pulses[code]], code)
    return fits


def pam4_digest(filters, levels):
    """SHA-256 of the PAM4 filters and level tables, corner by corner, as the header writes them."""
    text = digest(filters) + "|" + "|".join(
        corner + ";" + ";".join(",".join(repr(float(value)) for value in row) for row in levels[corner])
        for corner in levels)
    return hashlib.sha256(text.encode()).hexdigest()


def pam4_header_values(corners):
    filters = {name: filter_values(found.fits) for name, found in corners.items()}
    levels = {name: np.round(found.levels, 9) for name, found in corners.items()}
    return filters, levels


def pam4_header_text(filters, levels, default_code, default_trim, command=PAM4_COMMAND):
    corners = list(filters)
    if list(levels) != corners:
        raise ValueError("the filters and the level tables name different corners")
    names = ", ".join(f'"{corner}"' for corner in corners)
    lines = [
        f"// Generated by {command}; do not edit by hand.",
        f"// Fitted from the pam4 bench's transistor runs at {', '.join(corners)}: both segments in PAM4 drive",
        f"// at FFE codes 0 to {len(FFE_CODES) - 1} and trim code {default_trim} against the NRZ code-0 run, and the held",
        "// levels of every trim code. Schematic, driver wire loads ×2. Times in seconds from the NRZ edge.",
        f"// Fit digest {pam4_digest(filters, levels)}",
        "#ifndef LARIX_TX_PAM4_H",
        "#define LARIX_TX_PAM4_H",
        "",
        '#include "larix_tx_taps.h"',
        "",
        "namespace larix_tx_pam4 {",
        "",
        f"inline constexpr int kCodes = {len(FFE_CODES)};",
        f"inline constexpr int kCorners = {len(corners)};",
        f"inline constexpr int kTrimCodes = {TRIM_CODES};",
        f"inline constexpr int kSymbols = {STIMULUS_LEVELS.size};",
        f"inline constexpr int kDefaultCode = {default_code};",
        f"inline constexpr int kDefaultTrim = {default_trim};",
        f"inline constexpr const char* kCornerNames[kCorners] = {{{names}}};",
        "",
        "// main, then tap, of each PAM4 FFE code",
        "inline constexpr larix_tx_taps::Impulse kFilter[kCorners][kCodes][2] = {",
    ]
    lines += filter_rows(filters)
    lines += ["};", "", "// held levels of symbols 0 to 3, in units of the outer span at the default trim code",
              "inline constexpr double kLevels[kCorners][kTrimCodes][kSymbols] = {"]
    for corner in corners:
        lines.append(f"    {{  // {corner}")
        for trim, row in enumerate(levels[corner]):
            lines.append(f"        {{{', '.join(repr(float(value)) for value in row)}}},  // {corner} trim {trim}")
        lines.append("    },")
    lines += ["};", "", "}  // namespace larix_tx_pam4", "", "#endif", ""]
    return "\n".join(lines)


LEVEL_ROW = re.compile(r"^\s*\{([^,{}]+), ([^,{}]+), ([^,{}]+), ([^,{}]+)\},\s*// (\w+) trim (\d+)$", re.MULTILINE)


def read_pam4_header(path=PAM4_HEADER):
    """Filters and level tables, by corner, the default code and trim, and the digest of a
    generated PAM4 header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no PAM4 header at {path}")
    text = path.read_text()
    found = re.search(r"^// Fit digest ([0-9a-f]{64})$", text, re.MULTILINE)
    code = re.search(r"kDefaultCode = (\d+);", text)
    trim = re.search(r"kDefaultTrim = (\d+);", text)
    if not (found and code and trim):
        raise ValueError(f"{path} lacks its digest or its defaults")
    filters = {}
    for row in HEADER_ROW.findall(text):
        rows = filters.setdefault(row[4], [])
        if int(row[5]) != len(rows):
            raise ValueError(f"{path} does not list the codes of {row[4]} in order from 0")
        rows.append([(float(row[0]), float(row[1])), (float(row[2]), float(row[3]))])
    levels = {}
    for row in LEVEL_ROW.findall(text):
        rows = levels.setdefault(row[4], [])
        if int(row[5]) != len(rows):
            raise ValueError(f"{path} does not list the trim codes of {row[4]} in order from 0")
        rows.append([float(value) for value in row[:4]])
    if not filters or list(filters) != list(levels):
        raise ValueError(f"{path} holds no filter or level rows, or names different corners in them")
    if any(len(rows) != len(FFE_CODES) for rows in filters.values()):
        raise ValueError(f"{path} does not hold {len(FFE_CODES)} codes at every corner")
    if any(len(rows) != TRIM_CODES for rows in levels.values()):
        raise ValueError(f"{path} does not hold {TRIM_CODES} trim codes at every corner")
    levels = {corner: np.array(rows) for corner, rows in levels.items()}
    return filters, levels, int(code.group(1)), int(trim.group(1)), found.group(1)


def pam4_fit_record(corners, default_code, default_trim, level_codes, command=PAM4_COMMAND):
    """The PAM4 fit file: each corner's runs, filters and held levels, which the header carries."""
    filters, levels = pam4_header_values(corners)
    lines = [f"# Generated by {command}; do not edit by hand.",
             "# PAM4 pulse runs of both segments against the NRZ code-0 run, and held levels at the trim codes",
             "# run, straight between, their odd part. Times in seconds, weights against the NRZ code-0",
             "# response, residuals and levels in volts, placement in units of the outer span at the default trim.",
             f'corners = [{", ".join(repr(corner) for corner in corners)}]',
             f"default_code = {default_code}", f"default_trim = {default_trim}",
             f"level_codes = [{', '.join(str(code) for code in level_codes)}]",
             f'digest = "{pam4_digest(filters, levels)}"', ""]
    for name, found in corners.items():
        lines += [f"[run.{name}]", f"term = {found.term}", f"wiring = {found.wiring:g}",
                  f"nrz_code0_peak_v = {found.peak_v!r}",
                  "held_levels_v = [" + ", ".join(
                      "[" + ", ".join(repr(round(float(value), 7)) for value in row) + "]" for row in found.table_v) + "]",
                  "placement = [" + ", ".join(
                      "[" + ", ".join(repr(float(value)) for value in row) + "]" for row in levels[name]) + "]", ""]
        lines += fit_lines(name, found.fits)
    return "\n".join(lines)


def read_pam4_fit_file(path=PAM4_FIT_FILE):
    """The record, and the filters and placements, by corner, that it says the header carries."""
    record = load_record(path, "PAM4 fit record")
    try:
        filters, levels = {}, {}
        for corner in record["corners"]:
            filters[corner] = record_filter(record["fit"][corner])
            levels[corner] = np.array(record["run"][corner]["placement"], dtype=float)
    except KeyError as error:
        raise ValueError(f"{path} lacks {error}") from None
    return record, filters, levels


# Library

class Library:
    """The AMI library called directly through ctypes, with every return value and message kept."""

    def __init__(self, path=LIBRARY):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"no AMI library at {path}, run make ami")
        self.path = path
        self.handle = ctypes.CDLL(str(path.resolve()))
        double_p, text_p = ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_char_p)
        self.handle.AMI_Init.restype = ctypes.c_long
        self.handle.AMI_Init.argtypes = [double_p, ctypes.c_long, ctypes.c_long, ctypes.c_double, ctypes.c_double,
                                         ctypes.c_char_p, text_p, ctypes.POINTER(ctypes.c_void_p), text_p]
        self.handle.AMI_GetWave.restype = ctypes.c_long
        self.handle.AMI_GetWave.argtypes = [double_p, ctypes.c_long, double_p, text_p, ctypes.c_void_p]
        self.handle.AMI_Close.restype = ctypes.c_long
        self.handle.AMI_Close.argtypes = [ctypes.c_void_p]

    def init(self, rows, sample_interval, parameters, bit_time=UI):
        return Session(self, rows, sample_interval, parameters, bit_time)


class Session:
    """One AMI_Init and the GetWave calls after it, closed by close()."""

    def __init__(self, library, rows, sample_interval, parameters, bit_time):
        self.library = library
        matrix = np.array(rows, dtype=float, ndmin=2)
        self.row_size = matrix.shape[1]
        buffer = (ctypes.c_double * matrix.size)(*matrix.ravel())
        out, message = ctypes.c_char_p(), ctypes.c_char_p()
        self.memory = ctypes.c_void_p()
        if isinstance(parameters, str):
            parameters = parameters.encode()
        self.status = library.handle.AMI_Init(buffer, self.row_size, matrix.shape[0] - 1, sample_interval, bit_time,
                                              parameters, ctypes.byref(out), ctypes.byref(self.memory),
                                              ctypes.byref(message))
        self.message = (message.value or b"").decode(errors="replace")
        self.parameters_out = (out.value or b"").decode(errors="replace")
        self.rows = np.array(buffer[:]).reshape(matrix.shape)

    def getwave(self, wave):
        wave = np.asarray(wave, dtype=float)
        buffer = (ctypes.c_double * wave.size)(*wave)
        clocks = (ctypes.c_double * (wave.size + 8))()
        out = ctypes.c_char_p()
        status = self.library.handle.AMI_GetWave(buffer, wave.size, clocks, ctypes.byref(out), self.memory)
        if status != 1:
            raise ValueError(f"AMI_GetWave returned {status}")
        return np.array(buffer[:])

    def close(self):
        if self.memory:
            self.library.handle.AMI_Close(self.memory)
            self.memory = ctypes.c_void_p()


def resampled_filter(impulses, sample_interval):
    """The filter as the library resamples it: each impulse split between its two neighbouring samples."""
    taps = np.zeros(1)
    for time, weight in impulses:
        if weight == 0.0:
            continue
        position = time / sample_interval
        index = int(math.floor(position))
        fraction = position - index
        if taps.size < index + 2:
            taps = np.concatenate([taps, np.zeros(index + 2 - taps.size)])
        taps[index] += weight * (1 - fraction)
        taps[index + 1] += weight * fraction
    return np.trim_zeros(taps, "b") if np.any(taps) else taps[:1]


def configurator(path=AMI_FILE):
    from pyibisami.ami.configurator import AMIParamConfigurator

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no AMI parameter file at {path}")
    return AMIParamConfigurator(path.read_text())


class _Returned:
    """Calls an AMI function and keeps what it returns, which pyibis-ami drops."""

    def __init__(self, function):
        function.restype = ctypes.c_long
        self.function = function
        self.value = None

    def __call__(self, *args):
        self.value = self.function(*args)
        return self.value


def initialize(impulse, sample_interval, code, corner="tt", bit_time=UI, library=LIBRARY, ami_file=AMI_FILE,
               mode="nrz", trim=None):
    """AMI_Init through pyibis-ami on one impulse response. Returns the model and the filtered impulse.

    The corner is chosen as a tool chooses it, by the IBIS corner (tt typical, ss minimum, ff
    maximum). In PAM4 the code is the PAM4 FFE code, the trim code defaults to the parameter
    file's, and Modulation is set as a tool sets it. A refusal raises ValueError with the
    library's own message.
    """
    from pyibisami.ami.model import AMIModel

    library = Path(library)
    if not library.is_file():
        raise ValueError(f"no AMI library at {library}, run make ami")
    if corner not in IBIS_CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(IBIS_CORNERS)}")
    if mode not in ("nrz", "pam4"):
        raise ValueError(f"mode {mode!r} is not nrz or pam4")
    setup = configurator(ami_file)
    setup.sim_corner = IBIS_CORNERS[corner]
    parameters = dict(setup.input_ami_params)
    if mode == "nrz":
        parameters[CODE_NAME] = code
    else:
        parameters.update({MODE_NAME: "pam4", MODULATION_NAME: "PAM4", PAM4_CODE_NAME: code})
        if trim is not None:
            parameters[TRIM_NAME] = trim
    initializer = setup.get_init(bit_time, sample_interval, np.asarray(impulse, dtype=float), ami_params=parameters)
    loaded = AMIModel(str(library.resolve()))

    # pyibis-ami 10.1.0 calls AMI_Init through this attribute and throws its result away
    returned = _Returned(loaded._amiInit)
    loaded._amiInit = returned
    loaded.initialize(initializer)
    message = (loaded.msg or b"").decode(errors="replace")
    if returned.value != 1:
        raise ValueError(f"AMI_Init refused the model: {message or 'no message'}")
    return loaded, np.array(loaded.initOut)


# Eye

def channel_impulse(step_time, step_v, low_v, per_ui):
    """The far-end step on a grid of per_ui samples a UI, its low level, and its derivative, the
    channel impulse in V/s as a tool hands it to AMI_Init."""
    time, value = waveform.check_trace(step_time, step_v, "far-end step")
    low = measure._finite(low_v, "low level")
    if time[-1] - time[0] < 2 * UI:
        raise ValueError("the step is shorter than 2 UI")
    sample = UI / per_ui
    grid = time[0] + sample * np.arange(int(math.floor((time[-1] - time[0]) / sample)) + 1)
    step = np.interp(grid, time, value)
    if not step[-1] > low:
        raise ValueError("the step does not rise above its low level")
    return grid, step, low, np.diff(step, prepend=low) / sample


def ami_eye(step_time, step_v, low_v, code, corner, bits=None, lead=LEAD_BITS, count=CHECKED_BITS,
            per_ui=EYE_SAMPLES_PER_UI, library=LIBRARY, ami_file=AMI_FILE, impulses=None):
    """Far-end eye of the lane's bits through the AMI model at one FFE code, jitter and noise off.

    The step is the IBIS buffer's far-end differential step through the channel, from its steady
    low level low_v, and must run until it has settled. Its derivative is the channel impulse
    that AMI_Init filters. The mid level between the settled low and high levels is not moved by
    the FFE, so the wave is mid + sum_k (b_k - 1/2) p(t - k UI), with p the filtered single-bit
    response, and it is measured as model.prbs_eye measures the model eye. Impulses other than
    the library's, such as a fit that the header does not carry, may be given as (time, weight).
    """
    bits = model.lane_bits() if bits is None else np.asarray(bits)
    if bits.ndim != 1 or bits.size < lead + count + 4:
        raise ValueError(f"{bits.size} bits are too few for a lead-in of {lead} and {count} checked bits")
    grid, step, low, impulse = channel_impulse(step_time, step_v, low_v, per_ui)
    sample = UI / per_ui
    if impulses is None:
        _, filtered = initialize(impulse, sample, code, corner, library=library, ami_file=ami_file)
    else:
        filtered = np.convolve(impulse, resampled_filter(impulses, sample))[:impulse.size]
    rise = np.cumsum(filtered) * sample
    pulse = rise.copy()
    pulse[per_ui:] -= rise[:-per_ui]
    mid = 0.5 * (low + step[-1])

    far = model.Waveform(grid, pulse)
    wave = model.superpose(far, mid, UI, bits, bits.size)
    centre = far.time[int(np.argmax(far.value))] + lead * UI
    sent = bits[lead:lead + count]
    result = measure.eye(wave.time, wave.value, UI, centre, sent)
    if result.width > 0:
        centre += 0.5 * (result.left + result.right) * UI
        result = measure.eye(wave.time, wave.value, UI, centre, sent)
    return result, wave, centre


# Symbols in a call of AMI_GetWave, as a tool hands the stimulus over in blocks
GETWAVE_SYMBOLS = 64


def pam4_ami_eye(step_time, step_v, low_v, symbols, first, count, code, trim, corner, per_ui=EYE_SAMPLES_PER_UI,
                 library=LIBRARY, ami_file=AMI_FILE):
    """Far-end PAM4 eye of the given symbols through the AMI model, jitter and noise off.

    The step is the IBIS buffer's far-end differential step through the channel, from its steady
    low level low_v, and its derivative is the channel impulse. The stimulus holds each symbol's
    IBIS level for a UI, AMI_GetWave places and filters it, and the wave is the mid level plus
    the impulse convolved with what GetWave returns. Symbols first to first + count - 1 are
    sampled, sliced and measured by larix.pam4 as the pam4 bench measures the transistor far
    end. Returns the eyes, the symbol errors, the wave and the centre of the first checked symbol.
    """
    from scipy.signal import fftconvolve

    symbols = pam4._symbols(symbols, "symbols")
    first = int(first)
    count = measure._count(count, "count")
    if first < 0 or first + count > symbols.size:
        raise ValueError(f"symbols {first} to {first + count - 1} are not all among the {symbols.size} sent")
    _, step, low, impulse = channel_impulse(step_time, step_v, low_v, per_ui)
    sample = UI / per_ui

    loaded, _ = initialize(impulse, sample, code, corner, library=library, ami_file=ami_file, mode="pam4", trim=trim)

    # The lanes hold their last symbol after the stream, so the latency search can run past its end
    held = np.concatenate([symbols, np.full(model.MAX_LATENCY, symbols[-1])])
    stimulus = np.repeat(STIMULUS_LEVELS[held], per_ui)
    filtered, _, _ = loaded.getWave(stimulus, GETWAVE_SYMBOLS)
    filtered = np.asarray(filtered, dtype=float)
    if filtered.size != stimulus.size or not np.all(np.isfinite(filtered)):
        raise ValueError("AMI_GetWave returned a wave of another length or with a value that is not finite")
    mid = 0.5 * (low + step[-1])
    wave = model.Waveform(sample * np.arange(filtered.size), mid + fftconvolve(impulse, filtered)[:filtered.size] * sample)

    start = first * UI
    sent = symbols[first:first + count]
    errors, latency_ui = pam4.best_sampling(wave.time, wave.value, UI, start, sent, model.MAX_LATENCY)
    center = start + latency_ui * UI
    samples = pam4.recover(wave.time, wave.value, UI, center, count)
    levels = pam4.mean_levels(samples, sent)
    if not np.all(np.diff(levels) > 0):
        raise ValueError(f"the AMI wave's mean levels {np.round(levels * 1e3, 2).tolist()} mV do not rise")
    found = pam4.eyes(wave.time, wave.value, UI, center, sent, levels)
    return found, errors, wave, center


def standin_step(pulse, fit):
    """Far-end step of one transistor pulse run through the channel fit, and its steady low level.

    It stands in for the IBIS buffer's step: the single-bit response over 512 UI, summed over
    its shifts, from the level that a run of zeros settles to.
    """
    far, offset = model.far_end(pulse, fit, cursors=model.HISTORY_UI)
    per_ui = int(round(pulse.ui / (far.time[1] - far.time[0])))
    rise = model.step_response(far.value, per_ui)
    low = offset - 0.5 * rise[-1]
    return far.time, low + rise, low


def standin_agreement(run, code, bits=None, library=LIBRARY, ami_file=AMI_FILE, impulses=None):
    """AMI eye of the code-0 stand-in step at one code, against the model eye of that code's own pulse."""
    bits = model.lane_bits() if bits is None else bits
    fit = model.channel_fit(run_cfac(run.corner))
    time, step, low = standin_step(run.pulses[0], fit)
    ami_result, _, _ = ami_eye(time, step, low, code, run.corner, bits, library=library, ami_file=ami_file,
                               impulses=impulses)
    model_result, _, _ = model.prbs_eye(run.pulses[code], fit, bits)
    return {
        "code": code,
        "ami_height_mv": ami_result.height * 1e3,
        "ami_width_ui": ami_result.width,
        "model_height_mv": model_result.height * 1e3,
        "model_width_ui": model_result.width,
        "height_error_pct": model.error_pct(ami_result.height * 1e3, model_result.height * 1e3),
        "width_error_pct": model.error_pct(ami_result.width, model_result.width),
    }


def run_cfac(corner):
    return float(spice.corners()[corner]["params"]["cfac"])


def spread(sets, corners=CORNERS):
    """Largest change over the corners of each code's main weight, tap weight and tap time."""
    rows = {}
    for code in FFE_CODES[1:]:
        fits = [sets[corner][code] for corner in corners]
        rows[code] = (float(np.ptp([fit.main_weight for fit in fits])), float(np.ptp([fit.tap_weight for fit in fits])),
                      float(np.ptp([fit.tap_time for fit in fits])))
    return rows


def other_filters(sets, corner, code):
    """Filters that the model does not carry, to show what each would cost: one set for every
    corner, the corner's own weights with the tap at exactly one UI, and the planned weights."""
    fitted = sets[corner][code]
    planned = PLANNED_TAP_AT_CODE7 * code / (len(FFE_CODES) - 1)
    return {
        "one_set": sets["all"][code].impulses(),
        "one_ui": [(fitted.main_time, fitted.main_weight), (UI, fitted.tap_weight)],
        "planned": [(0.0, 1 - planned), (UI, -planned)],
    }


def build_library():
    built = subprocess.run(["make", "-s", "-C", str(ROOT), "ami"], capture_output=True, text=True)
    if built.returncode != 0:
        raise ValueError(f"make ami failed: {built.stdout}{built.stderr}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="AMI model of the Larix transmitter")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="run the pulses at tt, ss and ff, fit the FFE filter and write its header")
    fit.add_argument("--run", required=True)
    fit.add_argument("--workers", type=int, default=2)
    fit.add_argument("--reuse", action="store_true",
                     help="fit the pulse runs that an earlier fit left in the run folder")
    args = parser.parse_args(argv)

    run = Path(args.run)
    command = f"{COMMAND} --run {spice.shown_folder(args.run)} --workers {args.workers}" + (" --reuse" if args.reuse else "")
    try:
        runs = {}
        for corner in CORNERS:
            runs[corner] = read_corner(run / corner) if args.reuse else run_corner(corner, run / corner, args.workers)
            print(f"term_code_{corner} = {runs[corner].term}")

        # each corner on its own, which the model carries, and one set over all three for comparison
        sets = {corner: fit_codes([corner_run]) for corner, corner_run in runs.items()}
        sets["all"] = fit_codes(list(runs.values()))
        default_code = model.read_code_file()
        HEADER.write_text(header_text({corner: filter_values(sets[corner]) for corner in runs}, default_code, command))
        build_library()
        standin = {}
        for corner, corner_run in runs.items():
            standin[corner] = standin_agreement(corner_run, default_code)
            for name, impulses in other_filters(sets, corner, default_code).items():
                standin[f"{corner}_{name}"] = standin_agreement(corner_run, default_code, impulses=impulses)
        FIT_FILE.write_text(fit_record(runs, sets, standin, command))
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, fits in sets.items():
        for code, found in fits.items():
            print(f"{name} code {code}: main {found.main_weight:.4f} at {found.main_time * 1e12:.2f} ps, "
                  f"tap {found.tap_weight:+.4f} at {found.tap_time * 1e12:.2f} ps, "
                  f"residual {' '.join(f'{value * 1e3:.2f}' for value in found.residual_v)} mV")
    for code, (main, tap, tap_time) in spread(sets).items():
        print(f"spread code {code}: main {main:.4f}, tap {tap:.4f}, tap time {tap_time * 1e12:.2f} ps")
    for name, figures in standin.items():
        for key, value in figures.items():
            if key != "code":
                print(f"standin_{name}_{key} = {value:.4f}")
    print(f"header = {HEADER.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
