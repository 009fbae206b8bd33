"""larix_gearbox bit order against larix.prbs.lanes_from_serial."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from larix import prbs
from support import reset, start_clocks, value, words_from_bits


async def run(dut, words, lane_delay_ps, extra=12):
    """Feed words on the word clock and gather the lanes at every lane clock."""
    dut.word.value = 0
    await start_clocks(dut, dut.lane_clk, lane_delay_ps)
    await reset(dut)
    gathered = []

    async def gather():
        while True:
            await FallingEdge(dut.lane_clk)
            gathered.append(value(dut.lanes))

    task = cocotb.start_soon(gather())
    for word in words + [0] * extra:
        dut.word.value = word
        await FallingEdge(dut.clk)
    task.cancel()
    return np.array([[(lanes >> lane) & 1 for lane in range(8)] for lanes in gathered], dtype=np.uint8).T


def latency(received, expected):
    """Lane cycles from the first column to where expected shows up in received."""
    width = expected.shape[1]
    for shift in range(received.shape[1] - width + 1):
        if np.array_equal(received[:, shift:shift + width], expected):
            return shift
    return None


@cocotb.test()
@cocotb.parametrize(lane_delay_ps=[125, 1375])
async def lane_order_matches_lanes_from_serial(dut, lane_delay_ps):
    bits = prbs.prbs7(32 * 40)
    received = await run(dut, words_from_bits(bits), lane_delay_ps)
    expected = prbs.lanes_from_serial(bits, 8)
    shift = latency(received, expected)
    assert shift is not None, "the lanes never carry the serial bits in lanes_from_serial order"


@cocotb.test()
async def lane_zero_carries_bits_0_8_16_24(dut):
    single = (1 << 0) | (1 << 8) | (1 << 16) | (1 << 24)
    received = await run(dut, [0, 0, single, 0, 0], 125)
    high = [list(np.flatnonzero(received[lane])) for lane in range(8)]
    assert all(not cycles for cycles in high[1:]), f"other lanes went high: {high}"
    cycles = high[0]
    assert len(cycles) == 4 and cycles == list(range(cycles[0], cycles[0] + 4)), \
        f"lane 0 high in lane cycles {cycles}, expected four in a row"


@cocotb.test()
async def lanes_change_on_lane_clock_only(dut):
    bits = prbs.prbs7(32 * 8)
    dut.word.value = 0
    await start_clocks(dut, dut.lane_clk)
    await reset(dut)
    changes = []

    async def watch():
        while True:
            await dut.lanes.value_change
            changes.append(value(dut.lane_clk))

    async def feed():
        for word in words_from_bits(bits):
            dut.word.value = word
            await FallingEdge(dut.clk)

    task = cocotb.start_soon(watch())
    await feed()
    await RisingEdge(dut.lane_clk)
    task.cancel()
    assert changes and all(level == 1 for level in changes), "lanes changed away from a lane clock rise"
