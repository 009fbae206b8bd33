"""Clocks, reset, bus access and models shared by the logic testbenches."""

import csv
import json
import os
from collections import deque
from typing import NamedTuple

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from larix import pam4

WORD_PS = 2000
LANE_PS = 500
C90_DELAY_PS = 125
RESET_CODE = 32
TRIM_RESET = 15
TRIM_CODES = 32

# register map
CONTROL, FEEDBACK, FFE, TERM, STATUS, ERRORS, CALIBRATION, MODE, TRIM, LEVEL, LEVEL_CODES = range(11)
START, PRBS15, DATA_ON, INSERT_ERROR, CLEAR_ERRORS = 1, 2, 4, 8, 16
PAM4, LEVEL_CHOP = 1, 2

# sequencer states and status codes
IDLE, BIAS, CALIBRATE, LOCK, RUN, FAIL, LEVEL_TRAIN, SWITCH = range(8)
NO_ERROR, BIAS_TIMED_OUT, CAL_TIMED_OUT, CAL_OUT_OF_RANGE, LOCK_TIMED_OUT, LEVEL_TIMED_OUT, LEVEL_OUT_OF_RANGE = \
    range(7)

# level training
PATTERN_3111 = [3, 1, 1, 1] * 8
PATTERN_0222 = [0, 2, 2, 2] * 8
OFFSET_MV = 6.8
NRZ_MV = 250.0


def replica_tables():
    """Comparator tables by corner, from the file that benches/logic.py names in LARIX_TABLES."""
    path = os.environ.get("LARIX_TABLES")
    if not path:
        raise RuntimeError("LARIX_TABLES is not set")
    with open(path) as handle:
        corners = json.load(handle)["corners"]
    for corner, up in corners.items():
        if len(up) != 64 or any(not isinstance(value, bool) for value in up):
            raise ValueError(f"table of {corner} is not 64 bools")
    return corners


def level_tables():
    """Static pad levels (mV, levels 0 to 3) at each of the 32 trim codes by corner, and the file's
    generator, from the file that benches/logic.py names in LARIX_LEVEL_TABLES."""
    path = os.environ.get("LARIX_LEVEL_TABLES")
    if not path:
        raise RuntimeError("LARIX_LEVEL_TABLES is not set")
    with open(path) as handle:
        given = json.load(handle)
    corners = {}
    for corner, table in given["corners"].items():
        levels = np.array(table["levels_mv"], dtype=float)
        if levels.shape != (TRIM_CODES, 4) or not np.all(np.isfinite(levels)):
            raise ValueError(f"level table of {corner} is not {TRIM_CODES} rows of four levels")
        corners[corner] = levels
    return corners, given["generator"]


def word_symbols(word):
    """The 32 symbols of a 64-bit PAM4 word, symbol 0 first."""
    return pam4.symbols_from_bits([(word >> bit) & 1 for bit in range(64)])


def symbols_word(symbols):
    bits = np.column_stack(pam4.lanes_from_symbols(symbols))
    bits[:, 1] ^= bits[:, 0]
    return int(sum(int(bit) << index for index, bit in enumerate(bits.reshape(-1))))


def pad_mean(row, symbols):
    """Low-passed differential pad voltage for symbols sent at one trim code's static levels."""
    return float(np.mean(np.asarray(row)[np.asarray(symbols)]))


# level_sense's SR latch moves the trip by its last answer, 0.90 mV either way in the nominal
# run of the mismatch bench at tt
HYSTERESIS_MV = 0.9


class LevelComparator:
    """level_sense: 1 when the input, negated by swap, plus the offset is above the trip, which
    lies HYSTERESIS_MV above zero after a 0 and as far below it after a 1."""

    def __init__(self, offset=0.0, hysteresis=HYSTERESIS_MV):
        self.offset = offset
        self.hysteresis = hysteresis
        self.last = False

    def decide(self, signal, swap):
        trip = -self.hysteresis if self.last else self.hysteresis
        self.last = (-signal if swap else signal) + self.offset > trip
        return self.last


class Training(NamedTuple):
    code: int  # the trim register afterwards
    level_fail: bool
    first: int
    second: int | None
    steps: int


def expected_training(levels, offset=0.0, chop=False, start=TRIM_RESET, hysteresis=HYSTERESIS_MV):
    """The training's result: a search up from 0 and one down from 31, each ending on the
    comparator's first 1, and the mean of their codes rounded down."""
    comparator = LevelComparator(offset, hysteresis)
    decisions = 0

    def search(code, step, answer):
        nonlocal decisions
        first = True
        while True:
            decisions += 1
            high = answer(code)
            if high and first or not high and code == (0 if step < 0 else TRIM_CODES - 1):
                return code, True
            if high:
                return code, False
            code += step
            first = False

    first, failed = search(0, 1, lambda code: comparator.decide(pad_mean(levels[code], PATTERN_3111), False))
    if failed:
        return Training(start, True, first, None, decisions)
    if chop:
        second, failed = search(TRIM_CODES - 1, -1,
                                lambda code: comparator.decide(pad_mean(levels[code], PATTERN_3111), True))
    else:
        second, failed = search(TRIM_CODES - 1, -1,
                                lambda code: comparator.decide(pad_mean(levels[code], PATTERN_0222), False))
    if failed:
        return Training(start, True, first, second, decisions)
    return Training((first + second + 1) // 2, False, first, second, decisions)


def rlm(row):
    return pam4.rlm(row)


def expected_code(up, start=RESET_CODE):
    """The code the search must end on, and whether it must fail."""
    if up[start]:
        for code in range(start + 1, 64):
            if not up[code]:
                return code, False
        return 63, True
    for code in range(start - 1, -1, -1):
        if up[code]:
            return code + 1, False
    return 0, True


def value(signal):
    return int(signal.value)


def words_from_bits(bits, width=32):
    bits = np.asarray(bits).reshape(-1, width)
    return [int(sum(int(bit) << index for index, bit in enumerate(row))) for row in bits]


async def start_clocks(dut, lane=None, lane_delay_ps=C90_DELAY_PS):
    Clock(dut.clk, WORD_PS, unit="ps").start()
    if lane is not None:
        await Timer(lane_delay_ps, unit="ps")
        Clock(lane, LANE_PS, unit="ps").start()


async def reset(dut, cycles=3):
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


# Inputs change on the falling edge of the word clock, away from the active edge
class Bus:
    def __init__(self, dut):
        self.dut = dut
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.write.value = 0

    async def write(self, address, data):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.write.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        await Timer(1, unit="ps")
        return value(self.dut.rdata)


async def comparator(dut, up, code, delay_ps=1000):
    """StrongARM with its table: decides on the rising comp_clk, resets while it is low."""
    dut.comp_up.value = 0
    while True:
        await RisingEdge(dut.comp_clk)
        answer = up[value(code)]
        await Timer(delay_ps, unit="ps")
        dut.comp_up.value = int(answer)
        await FallingEdge(dut.comp_clk)
        await Timer(200, unit="ps")
        dut.comp_up.value = 0


class Pads:
    """Mean differential pad voltage of the last 128 symbols on larix_top's lanes, at the static
    levels of the code on the trim pins in PAM4 mode and at +-NRZ_MV in NRZ mode."""

    def __init__(self, dut, levels):
        self.dut = dut
        self.levels = levels
        self.recent = deque(maxlen=16)
        self.task = cocotb.start_soon(self.record())

    async def record(self):
        while True:
            await FallingEdge(self.dut.c90)
            self.recent.append(value(self.dut.lanes))

    def mean(self):
        lanes = np.array([[(word >> lane) & 1 for lane in range(16)] for word in self.recent])
        if value(self.dut.mode):
            return pad_mean(self.levels[value(self.dut.trim)], (2 * lanes[:, :8] + lanes[:, 8:]).reshape(-1))
        return float(np.mean(np.where(lanes[:, :8], NRZ_MV, -NRZ_MV)))


async def level_sense(dut, pads, offset=0.0, delay_ps=1000):
    """level_sense on larix_top's pads: decides on the rising level_clk, resets while it is low."""
    comparator = LevelComparator(offset)
    dut.level_high.value = 0
    while True:
        await RisingEdge(dut.level_clk)
        answer = comparator.decide(pads.mean(), value(dut.level_swap))
        await Timer(delay_ps, unit="ps")
        dut.level_high.value = int(answer)
        await FallingEdge(dut.level_clk)
        await Timer(200, unit="ps")
        dut.level_high.value = 0


async def wait_for(dut, condition, limit):
    """Word clocks until condition holds, sampled on the falling edge; None past limit."""
    for count in range(limit):
        await FallingEdge(dut.clk)
        if condition():
            return count
    return None


# Training trace

TRACE_COLUMNS = ["cycle", "rst_n", "state", "status_code", "bias_ready", "write", "addr", "cal_busy", "comp_clk",
                 "comp_up", "decision", "cal_code", "cal_fail", "term", "ffe", "data_enable", "locked"]


class Trace:
    """larix_top's NRZ bring-up at every falling edge of the word clock, for the training plot.

    decision is the synchronised comparator answer in the word clock where larix_cal acts on
    it, and is left empty in every other word clock.
    """

    columns = TRACE_COLUMNS

    def __init__(self, dut, path, notes):
        self.dut = dut
        self.path = path
        self.notes = notes
        self.rows = []
        self.task = cocotb.start_soon(self.record())

    def sample(self):
        dut = self.dut
        deciding = value(dut.cal_busy) == 1 and value(dut.cal.phase) == 7
        row = {name: value(getattr(dut, name)) for name in
               ["rst_n", "bias_ready", "write", "addr", "cal_busy", "comp_clk", "comp_up", "cal_code", "cal_fail",
                "term", "ffe", "data_enable", "locked", "status_code"]}
        row.update(cycle=len(self.rows), state=value(dut.seq_state),
                   decision=value(dut.cal.sync2) if deciding else "")
        return row

    async def record(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.rows.append(self.sample())

    def write(self):
        self.task.cancel()
        with open(self.path, "w", newline="") as handle:
            for key, text in self.notes.items():
                handle.write(f"# {key}: {text}\n")
            writer = csv.DictWriter(handle, self.columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(self.rows)


PAM4_TRACE_COLUMNS = ["cycle", "rst_n", "state", "status_code", "bias_ready", "write", "addr", "mode", "cal_busy",
                      "cal_code", "term", "level_busy", "level_clk", "level_swap", "level_high", "search", "decision",
                      "trim", "first_code", "second_code", "level_fail", "data_enable", "locked"]


class Pam4Trace(Trace):
    """larix_top's PAM4 bring-up at every falling edge of the word clock.

    search is 1 or 2 while the level training runs and 0 otherwise. decision is the synchronised
    comparator answer, before the second search inverts it, in the word clock where
    larix_level_cal acts on it, and is left empty in every other word clock.
    """

    columns = PAM4_TRACE_COLUMNS

    def sample(self):
        dut = self.dut
        busy = value(dut.level_busy) == 1
        row = {name: value(getattr(dut, name)) for name in
               ["rst_n", "bias_ready", "write", "addr", "mode", "cal_busy", "cal_code", "term", "level_busy",
                "level_clk", "level_swap", "level_high", "trim", "level_fail", "data_enable", "locked",
                "status_code"]}
        row.update(cycle=len(self.rows), state=value(dut.seq_state), first_code=value(dut.level_first),
                   second_code=value(dut.level_second),
                   search=value(dut.level.second) + 1 if busy else 0,
                   decision=value(dut.level.sync2) if busy and value(dut.level.deciding) else "")
        return row


def pam4_trace_for(dut, corner):
    """A Pam4Trace when benches/logic.py asked for one of this corner, else None."""
    path = os.environ.get("LARIX_PAM4_TRACE")
    if not path or os.environ.get("LARIX_PAM4_TRACE_CORNER") != corner:
        return None
    sources = [os.environ.get(name) for name in ("LARIX_TABLE_SOURCE", "LARIX_LEVEL_SOURCE")]
    if not all(sources):
        raise RuntimeError("LARIX_PAM4_TRACE is set without LARIX_TABLE_SOURCE and LARIX_LEVEL_SOURCE")
    notes = {"corner": corner, "tables": sources[0], "level_tables": sources[1],
             "test": f"top.pam4_bring_up_with_level_tables/corner={corner}"}
    return Pam4Trace(dut, path, notes)


def trace_for(dut, corner):
    """A Trace when benches/logic.py asked for one of this corner, else None."""
    path = os.environ.get("LARIX_TRACE")
    if not path or os.environ.get("LARIX_TRACE_CORNER") != corner:
        return None
    source = os.environ.get("LARIX_TABLE_SOURCE")
    if not source:
        raise RuntimeError("LARIX_TRACE is set without LARIX_TABLE_SOURCE")
    notes = {"corner": corner, "tables": source,
             "test": f"top.bring_up_with_replica_table/corner={corner}"}
    return Trace(dut, path, notes)
