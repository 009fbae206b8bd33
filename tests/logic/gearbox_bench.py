"""larix_gearbox bit order against larix.prbs.lanes_from_serial, and its PAM4 lanes against larix.pam4."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from larix import pam4, prbs
from support import reset, start_clocks, value, words_from_bits


async def run(dut, words, lane_delay_ps, extra=12, mode=0):
    """Feed words on the word clock and gather all sixteen lanes at every lane clock."""
    dut.word.value = 0
    dut.mode.value = mode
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
    return np.array([[(lanes >> lane) & 1 for lane in range(16)] for lanes in gathered], dtype=np.uint8).T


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
    shift = latency(received[:8], expected)
    assert shift is not None, "the lanes never carry the serial bits in lanes_from_serial order"
    assert not received[8:].any(), "an LSB lane went high in NRZ mode"


@cocotb.test()
async def lane_zero_carries_bits_0_8_16_24(dut):
    single = (1 << 0) | (1 << 8) | (1 << 16) | (1 << 24)
    received = await run(dut, [0, 0, single, 0, 0], 125)
    high = [list(np.flatnonzero(received[lane])) for lane in range(16)]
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


# Gray map: symbol n on MSB lane n mod 8 and LSB lane 8 + n mod 8, as larix.pam4 splits it
@cocotb.test()
@cocotb.parametrize(lane_delay_ps=[125, 1375], polynomial=["prbs7", "prbs15"])
async def pam4_lanes_match_the_gray_map(dut, lane_delay_ps, polynomial):
    bits = (prbs.prbs15 if polynomial == "prbs15" else prbs.prbs7)(64 * 40)
    received = await run(dut, words_from_bits(bits, 64), lane_delay_ps, mode=1)
    msb, lsb = pam4.lanes_from_symbols(pam4.symbols_from_bits(bits))
    expected = np.vstack([prbs.lanes_from_serial(msb, 8), prbs.lanes_from_serial(lsb, 8)])
    shift = latency(received, expected)
    assert shift is not None, "the lanes never carry the symbols' Gray-coded bits in lane order"
    levels = pam4.symbols_from_lanes(prbs.serial_from_lanes(received[:8, shift:shift + expected.shape[1]]),
                                     prbs.serial_from_lanes(received[8:, shift:shift + expected.shape[1]]))
    assert np.array_equal(levels, pam4.symbols_from_bits(bits)), "levels from the lanes differ from the symbols"


@cocotb.test()
async def pam4_symbol_levels_on_lane_zero(dut):
    # symbols 0, 8, 16 and 24 of one word are levels 1, 2, 3 and 0 (bit pairs 01, 11, 10, 00)
    word = (0b10 << 0) | (0b11 << 16) | (0b01 << 32)
    received = await run(dut, [0, 0, word, 0, 0], 125, mode=1)
    high = [list(np.flatnonzero(received[lane])) for lane in range(16)]
    assert all(not cycles for lane, cycles in enumerate(high) if lane not in (0, 8)), f"other lanes went high: {high}"
    start = high[8][0]
    assert high[8] == [start, start + 2] and high[0] == [start + 1, start + 2], \
        f"MSB lane 0 high in {high[0]}, LSB lane 0 in {high[8]}, expected levels 1, 2, 3, 0 from {start}"
