"""IBIS view of the Larix pad: V-I and V-t tables from the transistor lane, and the buffer they describe."""

import argparse
import hashlib
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from larix import calibration, codes, measure, spice, waveform
from larix.lane import DRIVER_FILES, FIRST_PHASE, LANE_LAUNCH, UI, deck_head, driver
from larix.model import Waveform

ROOT = Path(__file__).resolve().parent.parent
VIEW_FILE = ROOT / "views" / "larix.ibs"
COMMAND = "python3 -m larix.ibis write"

# A view written with --keep-misses names each of its misses in a header line that starts so
MISS_PREFIX = "Not met:"
SOURCE_PATTERNS = ("cells/*.sp", "tx/*.sp", "channel/*.sp")

# IBIS columns and the corners behind them
COLUMNS = {"typ": "tt", "min": "ss", "max": "ff"}
EDGES = ("rising", "falling")

# The parameter file declares its modulation with the reserved parameters of IBIS 7, so the
# file is 7.1, which pyibis-ami also reads
IBIS_VERSION = "7.1"
FILE_REVISION = "1.0"
COMPONENT = "larix_tx"
MANUFACTURER = "Larix project"
MODEL = "larix_tx"
PINS = [("padp", "txp", MODEL), ("padn", "txn", MODEL), ("vdd", "vdd", "POWER"), ("vss", "vss", "GND")]

# pyibis-ami takes the last field of the platform as the word size, so an x86_64 in that
# field does not parse
EXECUTABLE = ("Linux_gcc_64", "larix_tx_x86_64.so", "larix_tx.ami")

PAD_CAPACITANCE = 200e-15
FIXTURE_OHM = 50.0
RAMP_LOAD_OHM = 50.0
CLOCK_PERIOD = 2 * UI

# V-I tables from DC sweeps with the clocks standing still, moved onto a hold of both states
# with the clocks running
TABLE_STEPS = 60
SWEEP_STEP_V = 5e-3
FORCE_OHM = 1e-3
OPEN_OHM = 1e12
TILT_A = 50e-6
CLEAN_STATE_V = 0.05
HOLD_S = 10e-9
HOLD_FIXTURE = 0.75
SETTLED_V = 5e-3

# V-t runs: a lead of zeros, a run of ones, a run of zeros
LEAD_BITS = 16
RUN_BITS = 16
TAIL_BITS = 16
WAVEFORM_STEP_S = 2e-12
WAVEFORM_SPAN_S = 300e-12
EDGE_LEAD_S = 20e-12

# C_comp from the pad admittance with the clocks standing still
AC_POINTS = 71
AC_START = 1e9
AC_STOP = 8e9
LOAD_OHM = 100.0

# behavioural decks, and how closely the buffer must give back its own tables
FIT_RMS_V = 1e-3
EDGE_AT_S = 100e-12
STEP_SPAN_S = 4e-9
BEHAVIOUR_STEP_S = 1e-12


class IbisError(ValueError):
    pass


@dataclass
class IvTable:
    """Table voltage (the pad for [Pulldown], Vcc minus the pad for [Pullup]) and current into the pin."""

    voltage: np.ndarray
    current: dict


@dataclass
class WaveformTable:
    edge: str
    fixture_ohm: float
    fixture_v: dict
    time: np.ndarray
    voltage: dict


@dataclass
class View:
    vcc: dict
    temperature: dict
    c_comp: dict
    pulldown: IvTable
    pullup: IvTable
    ramp: dict
    waveforms: list
    header: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    digest: str = ""
    executable: tuple = EXECUTABLE
    version: str = IBIS_VERSION

    def waveform(self, edge, fixture_v):
        """The table of one edge whose typ fixture voltage is fixture_v."""
        found = [table for table in self.waveforms
                 if table.edge == edge and math.isclose(table.fixture_v["typ"], fixture_v, abs_tol=1e-9)]
        if len(found) != 1:
            raise IbisError(f"{len(found)} {edge} waveforms into {fixture_v} V")
        return found[0]


# Sources

def source_files(root=ROOT):
    files = []
    for pattern in SOURCE_PATTERNS:
        matched = sorted(Path(root).glob(pattern))
        if not matched:
            raise IbisError(f"no source matches {pattern}")
        files += matched
    return files


def source_digest(root=ROOT):
    """sha256 over the path and text of every cell, top and channel source."""
    digest = hashlib.sha256()
    for path in source_files(root):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


# Tables

def table_grid(vcc_max):
    """Table voltages from -Vcc to 2 Vcc of the highest supply, shared by every column."""
    return np.linspace(-vcc_max, 2 * vcc_max, TABLE_STEPS + 1)


def interpolate(x, xs, ys):
    """Linear in the table and along its end segments beyond it, as pwl() in an ngspice B source."""
    x = np.asarray(x, dtype=float)
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    inside = np.interp(x, xs, ys)
    below = ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    above = ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.where(x < xs[0], below, np.where(x > xs[-1], above, inside))


def pad_current(view, column, state, pad_v):
    """Current into the pin at pad voltage pad_v with the driver held high (1) or low (0)."""
    if state:
        return interpolate(view.vcc[column] - np.asarray(pad_v, dtype=float), view.pullup.voltage,
                           view.pullup.current[column])
    return interpolate(pad_v, view.pulldown.voltage, view.pulldown.current[column])


def fixture_level(view, column, state, fixture_ohm, fixture_v):
    """Where the V-I curve of one state crosses the load line of a fixture."""
    def balance(pad_v):
        return float(pad_current(view, column, state, pad_v)) - (fixture_v - pad_v) / fixture_ohm

    low, high = -view.vcc[column], 2 * view.vcc[column]
    if balance(low) * balance(high) > 0:
        raise IbisError(f"the {column} V-I curve of state {state} does not cross the {fixture_ohm:g} ohm "
                        f"load line to {fixture_v:g} V inside the table")
    return brentq(balance, low, high, xtol=1e-9)


def pad_voltage(view, column, state, current):
    """Pad voltage at which the pin takes current, from the inverse of one V-I table."""
    if state:
        pad = view.vcc[column] - view.pullup.voltage[::-1]
        into = view.pullup.current[column][::-1]
    else:
        pad = view.pulldown.voltage
        into = view.pulldown.current[column]
    if np.any(np.diff(into) <= 0):
        raise IbisError(f"the {column} V-I table of state {state} does not rise with the pad voltage")
    return interpolate(current, into, pad)


def differential_levels(view, column, load_ohm=100.0):
    """Pad voltages of the high and low pad into a load across the pads, from the V-I tables."""
    def balance(current):
        # the load current leaves the released pad and enters the pulled one
        return float(pad_voltage(view, column, 1, -current) - pad_voltage(view, column, 0, current)) \
            - load_ohm * current

    current = brentq(balance, 0.0, view.vcc[column] / load_ohm, xtol=1e-12)
    return float(pad_voltage(view, column, 1, -current)), float(pad_voltage(view, column, 0, current))


def crossing_time(time, value, level):
    """First time that value crosses level, linearly interpolated."""
    above = value >= level
    hits = np.flatnonzero(above != above[0])
    if hits.size == 0:
        raise IbisError(f"the waveform never crosses {level:.4g} V")
    index = hits[0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def edge_levels(table, column):
    """Start and end levels of a V-t table, the end averaged over its last clock period."""
    time, voltage = table.time, table.voltage[column]
    end = measure.window_mean(time, voltage, time[-1] - CLOCK_PERIOD, time[-1])
    return float(voltage[0]), end


def ramp_of(table, column):
    """20-80 % voltage and time of one V-t table."""
    start, end = edge_levels(table, column)
    swing = end - start
    time, voltage = table.time, table.voltage[column]
    t20 = crossing_time(time, voltage, start + 0.2 * swing)
    t80 = crossing_time(time, voltage, start + 0.8 * swing)
    return 0.6 * abs(swing), t80 - t20


# Transistor decks

def _settings(term):
    settings = dict(codes.defaults(), ffe=0, term=int(term))
    codes.check(settings)
    return settings


def _held_bits(state, stop):
    return [int(state)] * (8 * math.ceil(stop / UI / 8) + 16)


def _pads():
    return (f"Cpadp padp 0 {{{PAD_CAPACITANCE * 1e15:g}f*cfac}}\n"
            f"Cpadn padn 0 {{{PAD_CAPACITANCE * 1e15:g}f*cfac}}\n")


def _pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in points)


def pad_is_pulled(level, reference, where):
    """Whether a pad at level is the pulled one against a reference between the states; a pad
    near the reference is in neither state and fails."""
    if abs(level - reference) < CLEAN_STATE_V:
        raise IbisError(f"{where}: a pad sits at {level:.3f} V against {reference:.3f} V, in no clean data state")
    return level < reference


def _tilt():
    # A holding latch with equal inputs has a balanced solution too, and the operating point
    # can land on it. A small current into one output of each latch tips it out of balance.
    return "".join(f"Itilt_{latch} 0 xtx.{latch}n {TILT_A}\n" for latch in ("er", "or", "e2", "o2"))


def _other(side):
    return "n" if side == "p" else "p"


def sweep_deck(setup, settings, low_v, high_v):
    """Each pad forced in turn from half of vdd up to high_v and down to low_v, the other pad in
    the fixture that the forced pad would share with it."""
    rest = 0.5 * setup.vdd
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", "op",
             'echo "padp_v = $&v(padp)"', 'echo "padn_v = $&v(padn)"']
    for side in "pn":
        lines += [f"alter rforce{side} = {FORCE_OHM:g}", f"alter rfixture{_other(side)} = {FIXTURE_OHM:g}"]
        for name, stop, step in (("up", high_v, SWEEP_STEP_V), ("down", low_v, -SWEEP_STEP_V)):
            lines += [f"dc vforce{side} {rest:.6g} {stop:.6g} {step:g}",
                      f"wrdata sweep_{side}_{name}.dat v(padp) v(padn) i(vforce{side}) i(vss_dac)"]
        lines += [f"alter rforce{side} = {OPEN_OHM:g}", f"alter rfixture{_other(side)} = {OPEN_OHM:g}"]

    # Both pads in one 50 ohm fixture would put the forced pad where it is at the fixture voltage
    # v(pad) + 50 ohm times the current into it, so the other pad is loaded by 50 ohm to that
    # voltage. It is held between ground and vdd, so beyond the fixtures of the V-t tables the
    # other pad stays at its own level in them and never follows the forced pad far outside.
    forcing = ""
    for side in "pn":
        other = _other(side)
        follow = f"v(pad{other}) - {FIXTURE_OHM:g} * i(vforce{other})"
        forcing += (f"Vforce{side} force{side} 0 dc {rest:.6g}\nRforce{side} force{side} pad{side} {OPEN_OHM:g}\n"
                    f"Rfixture{side} pad{side} follow{side} {OPEN_OHM:g}\n"
                    f"Bfollow{side} follow{side} 0 v = min(max({follow}, 0), {setup.vdd:g})\n")
    control = "\n".join(lines)
    return f"""{deck_head(setup, "Larix IBIS V-I sweeps, driver held, clocks standing still", DRIVER_FILES)}
{driver(setup, [0] * 8, settings, start_tilt=False)}
{_pads()}
{_tilt()}{forcing}
.control
{control}
echo "larix run complete"
.endc
.end
"""


def read_sweep(path, names):
    """A wrdata file of a DC sweep, which may run downward."""
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"no sweep data at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise IbisError(f"{path} holds fewer than two points")
    header = [word.lower() for word in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise IbisError(f"{path} holds a value that is not a number") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise IbisError(f"{path} does not match its header, or holds NaN")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise IbisError(f"{path} has no {', '.join(missing)}")
    return {name: data[:, header.index(name.lower())] for name in names}


@dataclass
class Sweep:
    """Pad voltage, current into the pin and the driver's tail current of one pad in one state."""

    pad_v: np.ndarray
    current: np.ndarray
    tail: np.ndarray

    def at(self, pad_v):
        pad_v = np.asarray(pad_v, dtype=float)
        if pad_v.min() < self.pad_v[0] or pad_v.max() > self.pad_v[-1]:
            raise IbisError(f"the sweep covers {self.pad_v[0]:.3f} to {self.pad_v[-1]:.3f} V, "
                            f"not {pad_v.min():.3f} to {pad_v.max():.3f} V")
        return np.interp(pad_v, self.pad_v, self.current), np.interp(pad_v, self.pad_v, self.tail)


def run_sweeps(setup, folder, settings, low_v, high_v):
    """DC sweeps of the pulled and the released pad with the clocks standing still.

    The pads are mirror images, so whichever data state the operating point holds gives both:
    the lower pad is the pulled one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(setup, settings, low_v, high_v))
    figures = spice.read_figures(spice.run(deck, folder))
    if abs(figures["padp_v"] - figures["padn_v"]) < CLEAN_STATE_V:
        raise IbisError(f"{folder}: the operating point holds no data state "
                        f"(padp {figures['padp_v']:.3f} V, padn {figures['padn_v']:.3f} V)")
    pulled = "p" if figures["padp_v"] < figures["padn_v"] else "n"

    sweeps = {}
    for side in "pn":
        other = "n" if side == "p" else "p"
        parts = [read_sweep(folder / f"sweep_{side}_{name}.dat",
                            [f"v(pad{side})", f"v(pad{other})", f"i(vforce{side})", "i(vss_dac)"])
                 for name in ("up", "down")]

        # the other pad against the forced one at the start of each sweep tells that the state held
        for part in parts:
            level = part[f"v(pad{other})"][0]
            if pad_is_pulled(level, part[f"v(pad{side})"][0], folder) != (side != pulled):
                raise IbisError(f"{folder}: pad{other} sits at {level:.3f} V while pad{side} is swept, "
                                "so the data state changed between the sweeps")
        pad_v = np.concatenate([part[f"v(pad{side})"] for part in parts])
        current = -np.concatenate([part[f"i(vforce{side})"] for part in parts])
        tail = np.concatenate([part["i(vss_dac)"] for part in parts])
        order = np.argsort(pad_v)
        keep = np.concatenate([[True], np.diff(pad_v[order]) > 1e-9])
        sweeps[0 if side == pulled else 1] = Sweep(pad_v[order][keep], current[order][keep], tail[order][keep])
    return sweeps


def anchored(sweep, pad_v, held_a, held_at):
    """The swept current at pad_v moved onto the clocked hold.

    With the clocks standing still the driver switches a little less fully, because the
    retiming latch that is transparent then holds whatever bit its mux4 landed on, and the
    main mux's unselected pair leaks. That moves the tail current between the sides, so the
    difference at the hold is scaled with the tail current at each pad voltage.
    """
    current, tail = sweep.at(pad_v)
    current_held, tail_held = sweep.at(held_at)
    return current + (held_a - current_held) * tail / tail_held


def hold_deck(setup, settings, fixture_v, stop):
    return f"""{deck_head(setup, f"Larix IBIS hold, lanes at 0, both pads 50 ohm to {fixture_v:g} V", DRIVER_FILES)}
{driver(setup, _held_bits(0, stop), settings)}
{_pads()}
Rfixturep padp fixture {FIXTURE_OHM:g}
Rfixturen padn fixture {FIXTURE_OHM:g}
Vfixture fixture 0 {fixture_v:.6g}

.control
tran 1p {stop * 1e12:.1f}p 0 1p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold.dat v(padp) v(padn)
echo "larix run complete"
.endc
.end
"""


class Hold(NamedTuple):
    """Pad voltage and current into the pin over the last clock period of a hold, and how far
    the current moved over the period before."""

    pad_v: float
    current: float
    drift: float


def run_hold(setup, folder, settings):
    """Both states with the clocks running: the lanes at 0 and both pads in one fixture near the
    lane's common mode, so padp holds the pulled state and padn the released one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fixture_v = HOLD_FIXTURE * setup.vdd
    deck = folder / "hold.sp"
    deck.write_text(hold_deck(setup, settings, fixture_v, HOLD_S))
    spice.run(deck, folder)
    data = waveform.read_wrdata(folder / "hold.dat", ["v(padp)", "v(padn)"])
    time = data["time"]

    def mean(values, periods_back):
        end = HOLD_S - periods_back * CLOCK_PERIOD
        return measure.window_mean(time, values, end - CLOCK_PERIOD, end)

    levels = {side: mean(data[f"v(pad{side})"], 0) for side in "pn"}
    if not pad_is_pulled(levels["p"], levels["n"], folder):
        raise IbisError(f"{folder}: padp sits at {levels['p']:.3f} V and padn at {levels['n']:.3f} V, "
                        "which is not the state 0 of the lanes")
    holds = {}
    for state, side in ((0, "p"), (1, "n")):
        into = (fixture_v - data[f"v(pad{side})"]) / FIXTURE_OHM
        last = mean(into, 0)
        holds[state] = Hold(levels[side], last, last - mean(into, 1))
    return holds


def fixture_deck(setup, settings, fixture_v, bits, stop):
    return f"""{deck_head(setup, f"Larix IBIS V-t run, both pads 50 ohm to {fixture_v:g} V", DRIVER_FILES)}
{driver(setup, bits, settings)}
{_pads()}
Rfixturep padp fixture {FIXTURE_OHM:g}
Rfixturen padn fixture {FIXTURE_OHM:g}
Vfixture fixture 0 {fixture_v:.6g}

.control
tran 1p {stop * 1e12:.1f}p 0 1p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fixture.dat v(padp) v(padn)
echo "larix run complete"
.endc
.end
"""


def step_bits():
    return [0] * LEAD_BITS + [1] * RUN_BITS + [0] * RUN_BITS


def run_fixture(setup, folder, settings, fixture_v):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = step_bits()
    stop = FIRST_PHASE + LANE_LAUNCH + (len(bits) + TAIL_BITS) * UI
    deck = folder / "fixture.sp"
    deck.write_text(fixture_deck(setup, settings, fixture_v, bits, stop))
    spice.run(deck, folder)
    data = waveform.read_wrdata(folder / "fixture.dat", ["v(padp)", "v(padn)"])
    return data["time"], data["v(padp)"]


def ac_deck(setup, settings):
    sweep = f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    return f"""{deck_head(setup, "Larix IBIS pad admittance, driver held", DRIVER_FILES)}
{driver(setup, [0] * 8, settings, start_tilt=False)}
{_pads()}
* the far-end load holds the pads at their lane levels and is taken out of the admittance
Rload padp padn {LOAD_OHM:g}
{_tilt()}Iinjp 0 padp dc 0 ac 1
Iinjn 0 padn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
echo "padp_v = $&v(padp)"
echo "padn_v = $&v(padn)"
{sweep}
wrdata ac_p.dat v(padp) v(padn)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 1
{sweep}
wrdata ac_n.dat v(padp) v(padn)
echo "larix run complete"
.endc
.end
"""


def fit_capacitance(freq, admittance):
    """Least-squares C in Im(Y) = 2 pi f C, and the largest departure of Im(Y)/(2 pi f) from it."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    susceptance = np.imag(np.asarray(admittance, dtype=complex))
    capacitance = float(np.sum(omega * susceptance) / np.sum(omega ** 2))
    spread = float(np.max(np.abs(susceptance / omega - capacitance)) / capacitance)
    return capacitance, spread


def pad_admittance(impedance, load_ohm=LOAD_OHM):
    """Each pad's own admittance to ground from the pads' Z matrix, the load across them taken out."""
    admittance = np.linalg.inv(impedance)
    load = np.array([[1, -1], [-1, 1]]) / load_ohm
    return admittance - load


def run_capacitance(setup, folder, settings):
    """Die capacitance of the pulled and the released pad, whichever state the operating point holds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ac.sp"
    deck.write_text(ac_deck(setup, settings))
    figures = spice.read_figures(spice.run(deck, folder))
    if abs(figures["padn_v"] - figures["padp_v"]) < CLEAN_STATE_V:
        raise IbisError(f"{folder}: the operating point holds no data state "
                        f"(padp {figures['padp_v']:.3f} V, padn {figures['padn_v']:.3f} V)")
    columns = [waveform.read_wrdata(folder / f"ac_{side}.dat", ["v(padp)", "v(padn)"]) for side in "pn"]
    freq = columns[0]["frequency"]
    impedance = np.empty((freq.size, 2, 2), dtype=complex)
    for column, data in enumerate(columns):
        impedance[:, 0, column] = data["v(padp)"]
        impedance[:, 1, column] = data["v(padn)"]
    admittance = pad_admittance(impedance)
    pulled = 0 if figures["padp_v"] < figures["padn_v"] else 1
    return {"pulled": fit_capacitance(freq, admittance[:, pulled, pulled]),
            "released": fit_capacitance(freq, admittance[:, 1 - pulled, 1 - pulled])}


# Characterisation

@dataclass
class CornerRuns:
    term: int
    sweeps: dict
    fixtures: dict
    capacitance: dict
    holds: dict


def calibrate_corner(setup, folder):
    _, found = calibration.calibrate(setup, Path(folder) / "calibration")
    if found.cal_fail:
        raise IbisError(f"calibration fails at {setup.corner}")
    return int(found.code)


def characterise(setups, folder, workers, grid):
    """Calibration, then the sweeps, both holds, both fixtures and the admittance at every corner."""
    folder = Path(folder)
    with ThreadPoolExecutor(workers) as pool:
        terms = {column: pool.submit(calibrate_corner, setup, folder / setup.corner)
                 for column, setup in setups.items()}
        terms = {column: job.result() for column, job in terms.items()}

        jobs = {}
        for column, setup in setups.items():
            base = folder / setup.corner
            settings = _settings(terms[column])
            low_v = min(grid[0], setup.vdd - grid[-1]) - 2 * SWEEP_STEP_V
            high_v = max(grid[-1], setup.vdd - grid[0]) + 2 * SWEEP_STEP_V
            jobs[column, "sweeps"] = pool.submit(run_sweeps, setup, base / "sweeps", settings, low_v, high_v)
            jobs[column, "hold"] = pool.submit(run_hold, setup, base / "hold", settings)
            for name, fixture_v in (("gnd", 0.0), ("vcc", setup.vdd)):
                jobs[column, "fixture", fixture_v] = pool.submit(run_fixture, setup, base / f"fixture_{name}",
                                                                settings, fixture_v)
            jobs[column, "ac"] = pool.submit(run_capacitance, setup, base / "admittance", settings)
        errors = []
        done = {}
        for key, job in jobs.items():
            try:
                done[key] = job.result()
            except (spice.SimulationError, IbisError, ValueError) as error:
                errors.append(f"{key[0]} {key[1]}: {error}")
        if errors:
            raise IbisError("; ".join(errors))

    runs = {}
    for column, setup in setups.items():
        runs[column] = CornerRuns(
            term=terms[column], sweeps=done[column, "sweeps"],
            fixtures={fixture_v: done[column, "fixture", fixture_v] for fixture_v in (0.0, setup.vdd)},
            capacitance=done[column, "ac"],
            holds=done[column, "hold"],
        )
    return runs


def edge_start(time, pad):
    """Start of the rising table: the stimulus is the same for both edges, RUN_BITS apart."""
    rise_at = FIRST_PHASE + LANE_LAUNCH + LEAD_BITS * UI
    early = []
    for edge, shift in (("rising", 0.0), ("falling", RUN_BITS * UI)):
        window = (time > rise_at + shift - 2 * UI) & (time < rise_at + shift + RUN_BITS * UI)
        before = measure.window_mean(time, pad, rise_at + shift - 2 * UI - CLOCK_PERIOD, rise_at + shift - 2 * UI)
        after = measure.window_mean(time, pad, rise_at + shift + RUN_BITS * UI - CLOCK_PERIOD,
                                    rise_at + shift + RUN_BITS * UI)
        if (after - before) * (1 if edge == "rising" else -1) < CLEAN_STATE_V:
            raise IbisError(f"padp shows no {edge} edge ({before:.3f} V to {after:.3f} V)")
        early.append(crossing_time(time[window], pad[window], before + 0.1 * (after - before)) - shift)
    return min(early) - EDGE_LEAD_S


def build_view(setups, runs, grid, wiring):
    columns = list(setups)
    vcc = {column: setups[column].vdd for column in columns}
    corner_table = spice.corners()
    temperature = {column: float(corner_table[setups[column].corner]["temp"]) for column in columns}

    tables = {}
    for state, pad_of in ((0, lambda column: grid), (1, lambda column: vcc[column] - grid)):
        tables[state] = IvTable(grid.copy(), {
            column: anchored(runs[column].sweeps[state], pad_of(column), runs[column].holds[state].current,
                             runs[column].holds[state].pad_v)
            for column in columns})
    pulldown, pullup = tables[0], tables[1]
    c_comp = {column: 0.5 * (runs[column].capacitance["pulled"][0] + runs[column].capacitance["released"][0])
              for column in columns}

    relative = np.arange(0.0, WAVEFORM_SPAN_S + WAVEFORM_STEP_S / 2, WAVEFORM_STEP_S)
    waveforms = []
    starts = {}
    for column in columns:
        starts[column] = min(edge_start(*runs[column].fixtures[fixture_v]) for fixture_v in runs[column].fixtures)
    for edge, shift in (("rising", 0.0), ("falling", RUN_BITS * UI)):
        for name in ("gnd", "vcc"):
            voltage = {}
            fixture_v = {}
            for column in columns:
                level = 0.0 if name == "gnd" else vcc[column]
                time, pad = runs[column].fixtures[level]
                voltage[column] = np.interp(starts[column] + shift + relative, time, pad)
                fixture_v[column] = level
            waveforms.append(WaveformTable(edge, FIXTURE_OHM, fixture_v, relative.copy(), voltage))

    view = View(vcc=vcc, temperature=temperature, c_comp=c_comp, pulldown=pulldown, pullup=pullup, ramp={},
                waveforms=waveforms)

    # IBIS takes the rising ramp into a load to ground and the falling one into a load to Vcc
    view.ramp = {"rising": {column: ramp_of(view.waveform("rising", 0.0), column) for column in columns},
                 "falling": {column: ramp_of(view.waveform("falling", vcc["typ"]), column) for column in columns}}
    view.digest = source_digest()
    view.header = provenance(setups, runs, wiring)
    view.notes = notes_for(view)
    return view


def provenance(setups, runs, wiring):
    defaults = codes.defaults()
    load = "driver wire loads x2" if wiring == 2 else f"driver wire loads x{wiring:g}"
    terms = ", ".join(f"{setups[column].corner} {runs[column].term}" for column in setups)
    return [
        f"Generated by {COMMAND}; do not edit by hand.",
        f"From transistor schematics in ngspice: schematic, {load}.",
        "Columns: typ from tt, min from ss, max from ff.",
        f"Termination code from the calibration RTL: {terms}.",
        f"FFE code 0 (tap off), fb1 {defaults['fb1']}, fb2 {defaults['fb2']}.",
        "Sources: " + ", ".join(SOURCE_PATTERNS),
    ]


# pad voltage at which the notes compare the columns, between the lane levels at every corner
NOTE_PAD_V = 0.5


def notes_for(view):
    """The notes of a view, with the columns compared at NOTE_PAD_V from its own tables."""
    def at(state, column):
        return float(pad_current(view, column, state, NOTE_PAD_V)) * 1e3

    def listed(values, digits):
        text = [f"{value:.{digits}f}" for value in values]
        return f"{text[0]}, {text[1]} and {text[2]}"

    order = ("min", "typ", "max")
    switched = listed([at(0, column) - at(1, column) for column in order], 2)
    released = listed([at(1, column) for column in order], 2)
    swing = listed([2e3 * np.subtract(*differential_levels(view, column)) for column in order], 0)

    edges = ""
    times = {edge: [view.ramp[edge][column][1] * 1e12 for column in order] for edge in EDGES}
    if not all(time[0] > time[1] > time[2] for time in times.values()):
        edges = (" The edges are those of the circuit at each corner. From 20 to 80 % the rising edge into "
                 f"50 ohm to ground takes {listed(times['rising'], 2)} ps and the falling edge into 50 ohm to "
                 f"Vcc {listed(times['falling'], 2)} ps in min, typ and max, so the max column does not hold "
                 "the fastest edges. At ff the predriver settles without the peaking it has at tt and ss, and "
                 "into 50 ohm to ground the pulled side of the output stage works in triode. Take edge timing "
                 "from the waveform tables of the column and fixture closest to your load.")

    crossing = ""
    for table in (view.pulldown, view.pullup):
        low = np.minimum(table.current["min"], table.current["max"])
        high = np.maximum(table.current["min"], table.current["max"])
        if np.any((table.current["typ"] < low) | (table.current["typ"] > high)):
            crossing = (" Along a row of the Pulldown table the two move the columns in opposite directions, "
                        "so typ does not lie between min and max in every row.")

    paragraphs = [
        "padp and padn use the same model, driven in opposite states.",

        "The [Pullup] table holds the whole pad current with the driver released (pad high), and "
        "[Pulldown] the whole pad current with the driver pulling (pad low). Both include the on-die "
        "50 ohm termination, the output stage and its junctions, so there are no clamp tables and "
        "nothing is counted twice.",

        "Each table is a DC sweep of one pad with the driver held and the clocks standing still. The "
        "other pad holds the opposite state behind 50 ohm on the voltage of the fixture that both pads "
        "would share at that point, kept between 0 V and Vcc. The tables therefore give the driver's "
        "own levels in any load of 50 ohm from each pad to one node, such as the V-t fixtures or "
        "100 ohm across the pads. Each table is then moved onto a 10 ns hold with the clocks running "
        f"and both pads in 50 ohm to {HOLD_FIXTURE:g} Vcc, the difference scaled with the tail current.",

        "The columns are the tt, ss and ff corners, each with its own Vcc, temperature and calibrated "
        "termination code. Calibration trims the termination to the same target at every corner, so "
        "the columns differ mainly in the switched current of the driver and in the Vcc that the "
        f"termination pulls up to. At a pad voltage of {NOTE_PAD_V:g} V the switched current "
        f"(the Pulldown table less the Pullup table) is {switched} mA in min, typ and max, and the "
        f"current into the released pad, mostly through its termination, is {released} mA." + crossing +
        " Simulate each column at its own Vcc, and compare corners by their levels and swing into the load "
        "rather than by the currents of one row. Into 100 ohm across the pads the swing is "
        f"{swing} mVppd in min, typ and max.",

        "The waveforms are padp with both pads in the same fixture. Time zero of every table lies the "
        "same delay after the data step, so the rising and falling tables line up. The pads carry "
        "some 8 GHz clock ripple." + edges,

        "C_comp is the die capacitance at the pad, the 200 fF pad included, the mean of the pulled and "
        "released pad fitted from 1 to 8 GHz. Its min column is the ss corner, so it holds the "
        "largest value.",

        "The package trace belongs to the channel model, so [Package] is zero. The AMI library and "
        "its parameter file lie beside this file. The buffer is the driver in NRZ at FFE code 0, and "
        "the library adds the FFE tap in NRZ, and in PAM4 (Modulation PAM4, mode pam4) the PAM4 tap "
        "and the four levels at the trim code. C_comp and the tables hold in both modes.",

        "Runs at each corner, on the driver deck that the header names: calibration of the "
        "termination, a DC sweep of each pad, one clocked hold of 10 ns, a V-t run into each fixture "
        "and an AC run of the pads.",
    ]
    lines = []
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 70) + [""]
    if any(line.startswith("[") for line in lines):
        raise IbisError("a line of the notes would start a keyword")
    return lines[:-1]


# Writing

def _number(value, digits=6):
    return f"{value:.{digits}e}"


def _three(values, digits=6):
    return "  ".join(_number(values[column], digits) for column in COLUMNS)


def write_text(view):
    for name, table in (("Pulldown", view.pulldown), ("Pullup", view.pullup)):
        if set(table.current) != set(COLUMNS):
            raise IbisError(f"[{name}] needs the columns {list(COLUMNS)}")
    lines = ["|"] + [f"| {line}" for line in view.header]
    if view.digest:
        lines.append(f"| sha256 {view.digest}")
    lines += [
        "|",
        f"[IBIS Ver]       {view.version}",
        f"[File Name]      {VIEW_FILE.name}",
        f"[File Rev]       {FILE_REVISION}",
        "[Source]         Transistor schematics of the Larix lane in ngspice.",
        "[Notes]",
        *view.notes,
        "",
        f"[Component]      {COMPONENT}",
        f"[Manufacturer]   {MANUFACTURER}",
        "[Package]",
        "| variable  typ  min  max",
        "R_pkg     0    NA   NA",
        "L_pkg     0    NA   NA",
        "C_pkg     0    NA   NA",
        "",
        "[Pin]  signal_name  model_name",
        *[f"{pin:<6} {signal:<12} {model}" for pin, signal, model in PINS],
        "",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "padp        padn     0.1V   0ns         NA          NA",
        "",
        f"[Model]          {MODEL}",
        "Model_type       Output",
        f"C_comp           {_three(view.c_comp, 4)}",
        "",
        "|                 typ      min      max",
        "[Temperature Range]  " + "  ".join(f"{view.temperature[column]:g}" for column in COLUMNS),
        "[Voltage Range]      " + "  ".join(f"{view.vcc[column]:g}" for column in COLUMNS),
        "",
        "[Algorithmic Model]",
        "Executable {} {} {}".format(*view.executable),
        "[End Algorithmic Model]",
        "",
    ]
    for name, table in (("Pulldown", view.pulldown), ("Pullup", view.pullup)):
        lines += [f"[{name}]", "| voltage      I(typ)        I(min)        I(max)"]
        for row, volts in enumerate(table.voltage):
            lines.append(f"{volts:+.5f}  " + "  ".join(_number(table.current[column][row])
                                                      for column in COLUMNS))
        lines.append("")
    lines += ["[Ramp]", "| variable  typ  min  max"]
    for edge, key in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        lines.append(f"{key}  " + "  ".join(f"{view.ramp[edge][column][0]:.5f}/{view.ramp[edge][column][1]:.5e}"
                                           for column in COLUMNS))
    lines += [f"R_load = {RAMP_LOAD_OHM:g}", ""]
    for table in view.waveforms:
        lines += [
            f"[{table.edge.capitalize()} Waveform]",
            f"R_fixture = {table.fixture_ohm:g}",
            f"V_fixture = {table.fixture_v['typ']:g}",
            f"V_fixture_min = {table.fixture_v['min']:g}",
            f"V_fixture_max = {table.fixture_v['max']:g}",
            "| time         V(typ)        V(min)        V(max)",
        ]
        for row, time in enumerate(table.time):
            lines.append(f"{time:.5e}  " + "  ".join(_number(table.voltage[column][row]) for column in COLUMNS))
        lines.append("")
    lines.append("[End]")
    return "\n".join(lines) + "\n"


def write(view, path=VIEW_FILE):
    text = write_text(view)
    long = [number for number, line in enumerate(text.splitlines(), 1) if len(line) > 80]
    if long:
        raise IbisError(f"line {long[0]} is longer than 80 characters: {text.splitlines()[long[0] - 1]}")
    if not text.isascii():
        raise IbisError("an IBIS file must be ASCII")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


# Reading

SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[a-zA-Z]*")


def parse_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise IbisError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _row(words, count, where):
    if len(words) != count:
        raise IbisError(f"{where}: expected {count} columns, found {len(words)}")
    return [parse_number(word) for word in words]


def read(path):
    """The view from a file that write() made; any line it does not know fails."""
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"no IBIS file at {path}")
    header, notes = [], []
    fields = {"tables": {}, "waveforms": [], "ramp": {}}
    section = None
    table_rows = []
    waveform_setup = {}

    def close():
        nonlocal table_rows
        if section in ("pulldown", "pullup"):
            rows = np.array(table_rows, dtype=float)
            if rows.shape[0] < 2:
                raise IbisError(f"{path}: [{section}] has fewer than two rows")
            fields["tables"][section] = IvTable(rows[:, 0], {column: rows[:, index + 1]
                                                             for index, column in enumerate(COLUMNS)})
        elif section in ("rising waveform", "falling waveform"):
            rows = np.array(table_rows, dtype=float)
            if rows.shape[0] < 2:
                raise IbisError(f"{path}: [{section}] has fewer than two rows")
            for key in ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max"):
                if key not in waveform_setup:
                    raise IbisError(f"{path}: [{section}] has no {key}")
            fields["waveforms"].append(WaveformTable(
                section.split()[0], waveform_setup["R_fixture"],
                {"typ": waveform_setup["V_fixture"], "min": waveform_setup["V_fixture_min"],
                 "max": waveform_setup["V_fixture_max"]},
                rows[:, 0], {column: rows[:, index + 1] for index, column in enumerate(COLUMNS)}))
        table_rows = []

    started = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if section == "notes" and not raw.startswith("["):
            notes.append(raw)
            continue
        if raw.startswith("|"):
            if not started:
                header.append(raw[1:].strip())
            continue
        line = raw.split("|")[0].strip()
        if not line:
            continue
        keyword = re.match(r"\[([^\]]+)\]\s*(.*)", line)
        if keyword:
            close()
            name, rest = keyword.group(1).strip().lower().replace("_", " "), keyword.group(2).strip()
            started = True
            section = name
            if name in ("ibis ver", "file name", "file rev", "source", "component", "manufacturer", "model"):
                fields[name] = rest
            elif name in ("temperature range", "voltage range"):
                fields[name] = dict(zip(COLUMNS, _row(rest.split(), 3, where)))
            elif name in ("rising waveform", "falling waveform"):
                waveform_setup = {}
            elif name == "end":
                fields["end"] = True
            elif name not in ("notes", "package", "pin", "diff pin", "algorithmic model", "end algorithmic model",
                              "pulldown", "pullup", "ramp"):
                raise IbisError(f"{where}: keyword [{keyword.group(1)}] is not one this reader knows")
            if rest and name in ("notes", "package", "pulldown", "pullup", "ramp", "algorithmic model",
                                 "end algorithmic model", "end"):
                raise IbisError(f"{where}: unexpected text after [{keyword.group(1)}]")
            continue
        if fields.get("end"):
            raise IbisError(f"{where}: text after [End]")
        words = line.split()
        if section in ("pulldown", "pullup"):
            table_rows.append(_row(words, 4, where))
        elif section in ("rising waveform", "falling waveform"):
            setting = re.fullmatch(r"(R_fixture|V_fixture|V_fixture_min|V_fixture_max)\s*=\s*(\S+)", line)
            if setting:
                waveform_setup[setting.group(1)] = parse_number(setting.group(2))
            else:
                table_rows.append(_row(words, 4, where))
        elif section == "ramp":
            if words[0] in ("dV/dt_r", "dV/dt_f") and len(words) == 4:
                pairs = [word.split("/") for word in words[1:]]
                if any(len(pair) != 2 for pair in pairs):
                    raise IbisError(f"{where}: a ramp is written dV/dt")
                edge = "rising" if words[0].endswith("r") else "falling"
                fields["ramp"][edge] = {column: (parse_number(pair[0]), parse_number(pair[1]))
                                        for column, pair in zip(COLUMNS, pairs)}
            elif re.fullmatch(r"R_load\s*=\s*\S+", line):
                fields["r_load"] = parse_number(line.split("=")[1].strip())
            else:
                raise IbisError(f"{where}: not a ramp line")
        elif section == "model":
            if words[0] == "Model_type" and len(words) == 2:
                fields["model_type"] = words[1]
            elif words[0] == "C_comp":
                fields["c_comp"] = dict(zip(COLUMNS, _row(words[1:], 3, where)))
            else:
                raise IbisError(f"{where}: not a model line")
        elif section == "algorithmic model":
            if words[0] != "Executable" or len(words) != 4:
                raise IbisError(f"{where}: not an Executable line")
            fields["executable"] = tuple(words[1:])
        elif section == "package":
            if words[0] not in ("R_pkg", "L_pkg", "C_pkg") or len(words) != 4:
                raise IbisError(f"{where}: not a package line")
        elif section == "pin":
            if words[:2] != ["signal_name", "model_name"]:
                fields.setdefault("pins", []).append(tuple(words))
        elif section == "diff pin":
            if words[0] != "inv_pin":
                fields.setdefault("diff", []).append(tuple(words))
        else:
            raise IbisError(f"{where}: line outside any table: {line}")
    close()

    for key in ("ibis ver", "model", "c_comp", "voltage range", "temperature range", "executable", "end"):
        if key not in fields:
            raise IbisError(f"{path}: no {key}")
    for key in ("pulldown", "pullup"):
        if key not in fields["tables"]:
            raise IbisError(f"{path}: no [{key.capitalize()}] table")
    if set(fields["ramp"]) != set(EDGES):
        raise IbisError(f"{path}: [Ramp] needs both edges")
    digest = ""
    for line in header:
        found = re.fullmatch(r"sha256 ([0-9a-f]{64})", line)
        if found:
            digest = found.group(1)
    header = [line for line in header if line and not line.startswith("sha256 ")]
    while notes and not notes[-1].strip():
        notes.pop()
    return View(vcc=fields["voltage range"], temperature=fields["temperature range"], c_comp=fields["c_comp"],
                pulldown=fields["tables"]["pulldown"], pullup=fields["tables"]["pullup"], ramp=fields["ramp"],
                waveforms=fields["waveforms"], header=header,
                notes=notes, digest=digest, executable=fields["executable"], version=fields["ibis ver"])


# Behavioural buffer

def switching_coefficients(view, column, edge):
    """Ku(t) and Kd(t) of one edge from its two waveforms, C_comp taken out of the fixture current."""
    tables = [table for table in view.waveforms if table.edge == edge]
    if len(tables) != 2:
        raise IbisError(f"the two-equation method needs two {edge} waveforms, found {len(tables)}")
    first, second = tables
    if not np.array_equal(first.time, second.time):
        raise IbisError(f"the {edge} waveforms do not share their time points")
    vcc = view.vcc[column]
    c_comp = view.c_comp[column]
    rows, totals = [], []
    for table in tables:
        volts = table.voltage[column]
        totals.append((table.fixture_v[column] - volts) / table.fixture_ohm
                      - c_comp * np.gradient(volts, table.time))
        rows.append((pad_current(view, column, 1, volts), pad_current(view, column, 0, volts)))
    (a11, a12), (a21, a22) = rows
    determinant = a11 * a22 - a12 * a21
    scale = np.abs(a11 * a22) + np.abs(a12 * a21)
    if np.any(np.abs(determinant) < 1e-3 * scale):
        raise IbisError(f"the {edge} waveforms of {column} give a singular pair of equations")
    up = (totals[0] * a22 - totals[1] * a12) / determinant
    down = (a11 * totals[1] - a21 * totals[0]) / determinant
    return first.time.copy(), up, down


def _table_pwl(argument, xs, ys):
    pairs = ", ".join(f"{x:.6g}, {y:.6e}" for x, y in zip(xs, ys))
    return f"pwl({argument}, {pairs})"


def buffer_lines(view, column, edge, name, pad, start_s):
    """B source and C_comp of one pad following one edge from start_s."""
    time, up, down = switching_coefficients(view, column, edge)
    vcc = view.vcc[column]
    lines = []
    for label, values in (("ku", up), ("kd", down)):
        points = [(0.0, values[0])] + [(start_s + t, value) for t, value in zip(time, values)]
        lines.append(f"V{label}_{name} {label}_{name} 0 pwl({_pwl(points)})")
    pullup = _table_pwl(f"{vcc:g} - v({pad})", view.pullup.voltage, view.pullup.current[column])
    pulldown = _table_pwl(f"v({pad})", view.pulldown.voltage, view.pulldown.current[column])
    # the B source sinks the current into the pin from the pad to ground
    lines.append(f"B{name} {pad} 0 I = v(ku_{name}) * {pullup}\n+ + v(kd_{name}) * {pulldown}")
    lines.append(f"Ccomp_{name} {pad} 0 {view.c_comp[column]:.6e}")
    return "\n".join(lines) + "\n"


def fixture_check_deck(view, column):
    text = f"* Larix IBIS buffer, {column} column, into each fixture\n"
    probes = []
    for index, table in enumerate(view.waveforms):
        name = f"w{index}"
        text += buffer_lines(view, column, table.edge, name, f"pad_{name}", EDGE_AT_S)
        text += f"Rfixture_{name} pad_{name} fixture_{name} {table.fixture_ohm:g}\n"
        text += f"Vfixture_{name} fixture_{name} 0 {table.fixture_v[column]:.6g}\n"
        probes.append(f"v(pad_{name})")
    stop = EDGE_AT_S + view.waveforms[0].time[-1]
    step = BEHAVIOUR_STEP_S * 1e12
    return text + f"""
.control
tran {step:g}p {stop * 1e12:.1f}p 0 {step:g}p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata buffer.dat {" ".join(probes)}
echo "larix run complete"
.endc
.end
"""


class FixtureCheck(NamedTuple):
    edge: str
    fixture_v: float
    rms_v: float
    worst_v: float
    start_error_v: float
    end_error_v: float


def check_fixtures(view, column, folder):
    """The behavioural buffer into each fixture against its own V-t table and the V-I crossings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "buffer.sp"
    deck.write_text(fixture_check_deck(view, column))
    spice.run(deck, folder)
    probes = [f"v(pad_w{index})" for index in range(len(view.waveforms))]
    data = waveform.read_wrdata(folder / "buffer.dat", probes)
    results = []
    for table, probe in zip(view.waveforms, probes):
        simulated = np.interp(EDGE_AT_S + table.time, data["time"], data[probe])
        error = simulated - table.voltage[column]
        states = (0, 1) if table.edge == "rising" else (1, 0)
        crossings = [fixture_level(view, column, state, table.fixture_ohm, table.fixture_v[column])
                     for state in states]
        start = float(np.interp(EDGE_AT_S / 2, data["time"], data[probe]))
        end = float(data[probe][-1])
        results.append(FixtureCheck(table.edge, table.fixture_v[column], float(np.sqrt(np.mean(error ** 2))),
                                    float(np.max(np.abs(error))), start - crossings[0], end - crossings[1]))
    return results


class ChannelStep(NamedTuple):
    step: Waveform
    low_v: float


def channel_deck(view, column, setup, span_s=STEP_SPAN_S):
    channel = ROOT / "channel"
    stop = EDGE_AT_S + span_s
    step = BEHAVIOUR_STEP_S * 1e12
    return f"""* Larix IBIS buffer, {column} column, through the package channel
{setup.header}
.include {channel / "package_trace.sp"}
.include {channel / "pads.sp"}
{buffer_lines(view, column, "rising", "p", "padp", EDGE_AT_S)}{buffer_lines(view, column, "falling", "n", "padn", EDGE_AT_S)}
* the near pads are in C_comp
Xtrace padp padn farp farn 0 package_trace
Cfarp farp 0 {{{PAD_CAPACITANCE * 1e15:g}f*cfac}}
Cfarn farn 0 {{{PAD_CAPACITANCE * 1e15:g}f*cfac}}
Xreceiver farp farn 0 receiver_input

.control
tran {step:g}p {stop * 1e12:.1f}p 0 {step:g}p
let vfar = v(farp) - v(farn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata channel.dat vfar
echo "larix run complete"
.endc
.end
"""


def channel_step(path, column, setup, folder, span_s=STEP_SPAN_S):
    """Far-end differential step of the IBIS buffer of one column through the channel, pad p rising.

    Time runs from the start of the edge tables; low_v is the far-end level before the step.
    """
    if column not in COLUMNS:
        raise IbisError(f"column must be one of {list(COLUMNS)}, got {column!r}")
    if setup.corner != COLUMNS[column]:
        raise IbisError(f"the {column} column is the {COLUMNS[column]} corner, the setup is at {setup.corner}")
    view = read(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(view, column, setup, span_s))
    spice.run(deck, folder)
    data = waveform.read_wrdata(folder / "channel.dat", ["vfar"])
    time, far = data["time"], data["vfar"]
    low = float(np.interp(EDGE_AT_S / 2, time, far))
    keep = time >= EDGE_AT_S
    return ChannelStep(Waveform(time[keep] - EDGE_AT_S, far[keep]), low)


def step_figures(result):
    """Swing and 20-80 % time of a far-end step, the final level over its last clock period."""
    time, value = result.step.time, result.step.value
    final = measure.window_mean(time, value, time[-1] - CLOCK_PERIOD, time[-1])
    swing = final - result.low_v
    t20 = crossing_time(time, value, result.low_v + 0.2 * swing)
    t80 = crossing_time(time, value, result.low_v + 0.8 * swing)
    return {"swing_v": swing, "high_v": final, "low_v": result.low_v, "rise_20_80_s": t80 - t20}


# Figures

def view_figures(view):
    figures = {}
    for column in COLUMNS:
        high, low = differential_levels(view, column)
        figures[f"{column}_c_comp_ff"] = view.c_comp[column] * 1e15
        figures[f"{column}_high_v"] = high
        figures[f"{column}_low_v"] = low
        figures[f"{column}_swing_mvppd"] = 2e3 * (high - low)
        for edge in EDGES:
            dv, dt = view.ramp[edge][column]
            figures[f"{column}_ramp_{edge}_v_per_ns"] = dv / dt * 1e-9
            figures[f"{column}_ramp_{edge}_ps"] = dt * 1e12
        for name, fixture_v in (("gnd", 0.0), ("vcc", view.vcc[column])):
            for state in (0, 1):
                figures[f"{column}_{name}_state{state}_v"] = fixture_level(view, column, state, FIXTURE_OHM, fixture_v)
    return figures


def setups_for(folder, wiring):
    return {column: spice.Setup(corner, Path(folder) / corner, from_signoff=False, wiring=wiring)
            for column, corner in COLUMNS.items()}


def generate(folder, workers, wiring=spice.DRIVER_WIRING):
    """The view at every corner, its figures, and where its V-t tables disagree with its V-I tables."""
    setups = setups_for(folder, wiring)
    grid = table_grid(max(setup.vdd for setup in setups.values()))
    runs = characterise(setups, folder, workers, grid)
    view = build_view(setups, runs, grid, wiring)
    figures = view_figures(view)
    misses = []
    for column in setups:
        figures[f"{column}_term_code"] = runs[column].term
        for label, (capacitance, spread) in runs[column].capacitance.items():
            figures[f"{column}_c_{label}_ff"] = capacitance * 1e15
            figures[f"{column}_c_{label}_spread_pct"] = spread * 100

        # how far the clocked hold moved the swept tables
        for state, hold in runs[column].holds.items():
            swept, _ = runs[column].sweeps[state].at(hold.pad_v)
            figures[f"{column}_hold{state}_v"] = hold.pad_v
            figures[f"{column}_hold{state}_ma"] = hold.current * 1e3
            figures[f"{column}_hold{state}_moved_ua"] = (hold.current - swept) * 1e6
            figures[f"{column}_hold{state}_drift_ua"] = hold.drift * 1e6

        # the fixture levels of the clocked V-t runs against the V-I crossings
        for table in view.waveforms:
            states = (0, 1) if table.edge == "rising" else (1, 0)
            name = f"{column}_{table.edge}_{'gnd' if table.fixture_v[column] == 0 else 'vcc'}"
            for label, level, state in zip(("start", "end"), edge_levels(table, column), states):
                error = level - fixture_level(view, column, state, table.fixture_ohm, table.fixture_v[column])
                figures[f"{name}_{label}_error_mv"] = error * 1e3
                if abs(error) > SETTLED_V:
                    misses.append(f"the {label} of the {column} {table.edge} waveform into "
                                  f"{table.fixture_v[column]:g} V lies {error * 1e3:.1f} mV from the V-I crossing")
    return view, figures, misses


def check(path, folder, wiring=spice.DRIVER_WIRING, workers=1):
    """The behavioural buffer into both fixtures and through the channel, every column, and its misses."""
    view = read(path)
    if view.digest != source_digest():
        raise IbisError(f"{path} was made from other sources than these")
    setups = setups_for(folder, wiring)

    def column_figures(column):
        figures = {}
        for result in check_fixtures(view, column, Path(folder) / setups[column].corner / "buffer"):
            tag = f"{column}_{result.edge}_{'gnd' if result.fixture_v == 0 else 'vcc'}"
            figures[f"{tag}_rms_mv"] = result.rms_v * 1e3
            figures[f"{tag}_worst_mv"] = result.worst_v * 1e3
            figures[f"{tag}_start_error_mv"] = result.start_error_v * 1e3
            figures[f"{tag}_end_error_mv"] = result.end_error_v * 1e3
        step = channel_step(path, column, setups[column], Path(folder) / setups[column].corner / "channel")
        for name, value in step_figures(step).items():
            scale = 1e12 if name.endswith("_s") else 1e3
            figures[f"{column}_far_{name[:-2]}_{'ps' if name.endswith('_s') else 'mv'}"] = value * scale
        return figures

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(column_figures, COLUMNS))
    figures = {name: value for figures in results for name, value in figures.items()}
    misses = [f"{name} is {value:.3g} mV" for name, value in figures.items()
              if (name.endswith("_rms_mv") and abs(value) > FIT_RMS_V * 1e3)
              or (name.endswith(("_start_error_mv", "_end_error_mv")) and abs(value) > SETTLED_V * 1e3)]
    return figures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("write", "check"))
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--wiring", type=float, default=spice.DRIVER_WIRING,
                        help="scale of the driver and feedback cells' wire loads")
    parser.add_argument("--path", type=Path, default=VIEW_FILE, help="IBIS file")
    parser.add_argument("--keep-misses", action="store_true",
                        help="write the view all the same, with each miss in its header")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    wiring = int(args.wiring) if float(args.wiring).is_integer() else args.wiring
    misses = []
    try:
        if args.action == "write":
            view, figures, misses = generate(args.run, args.workers, wiring)
            if args.keep_misses:
                view.header[0] = f"Generated by {COMMAND} --keep-misses; do not edit by hand."
                view.header += [line for miss in misses for line in textwrap.wrap(f"{MISS_PREFIX} {miss}.", 76)]
            if args.keep_misses or not misses:
                write(view, args.path)
        else:
            figures, misses = check(args.path, args.run, wiring, args.workers)
    except (spice.SimulationError, IbisError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    kept = args.action == "write" and args.keep_misses
    for miss in misses:
        if kept:
            print(f"miss: {miss}, written into the header of {args.path}", file=sys.stderr)
        else:
            print(f"error: {miss}" + (f", so {args.path} is not written" if args.action == "write" else ""),
                  file=sys.stderr)
    return 1 if misses and not kept else 0


if __name__ == "__main__":
    sys.exit(main())
