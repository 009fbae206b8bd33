"""Clocks, reset, bus access and models shared by the logic testbenches."""

import csv
import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

WORD_PS = 2000
LANE_PS = 500
C90_DELAY_PS = 125
RESET_CODE = 32

# register map
CONTROL, FEEDBACK, FFE, TERM, STATUS, ERRORS, CALIBRATION = range(7)
START, PRBS15, DATA_ON, INSERT_ERROR, CLEAR_ERRORS = 1, 2, 4, 8, 16

# sequencer states and status codes
IDLE, BIAS, CALIBRATE, LOCK, RUN, FAIL = range(6)
NO_ERROR, BIAS_TIMED_OUT, CAL_TIMED_OUT, CAL_OUT_OF_RANGE, LOCK_TIMED_OUT = range(5)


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


def word_bits(word):
    return [(word >> bit) & 1 for bit in range(32)]


def words_from_bits(bits):
    bits = np.asarray(bits).reshape(-1, 32)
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
    """larix_top's bring-up at every falling edge of the word clock, for the training plot.

    decision is the synchronised comparator answer in the word clock where larix_cal acts on
    it, and is left empty in every other word clock.
    """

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
            writer = csv.DictWriter(handle, TRACE_COLUMNS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(self.rows)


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
