"""Clocks, reset, bus access and models shared by the logic testbenches."""

import json
import os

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
