"""larix_prbs_gen against larix.prbs, in NRZ and PAM4 mode."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from larix import prbs
from support import reset, start_clocks, value


async def collect(dut, words, width=32):
    bits = []
    for _ in range(words):
        await FallingEdge(dut.clk)
        word = value(dut.word)
        assert word >> width == 0, f"bits above {width} set in word {word:#x}"
        bits += [(word >> bit) & 1 for bit in range(width)]
    return np.array(bits, dtype=np.uint8)


async def enabled(dut, prbs15, mode=0):
    await start_clocks(dut)
    dut.enable.value = 0
    dut.prbs15.value = prbs15
    dut.mode.value = mode
    dut.insert_error.value = 0
    await reset(dut)
    dut.enable.value = 1


@cocotb.test()
async def prbs7_matches_reference(dut):
    await enabled(dut, 0)
    bits = await collect(dut, 16)
    assert np.array_equal(bits, prbs.prbs7(bits.size)), "PRBS7 differs from larix.prbs.prbs7"


@cocotb.test()
async def prbs15_matches_reference(dut):
    await enabled(dut, 1)
    bits = await collect(dut, 1030)
    assert np.array_equal(bits, prbs.prbs15(bits.size)), "PRBS15 differs from larix.prbs.prbs15"


@cocotb.test()
async def inserted_error_flips_one_bit(dut):
    await enabled(dut, 0)
    before = await collect(dut, 3)
    dut.insert_error.value = 1
    during = await collect(dut, 1)
    dut.insert_error.value = 0
    after = await collect(dut, 4)
    bits = np.concatenate([before, during, after])
    wrong = np.flatnonzero(bits != prbs.prbs7(bits.size))
    assert list(wrong) == [96], f"errors at {list(wrong)}, expected bit 0 of the fourth word alone"


@cocotb.test()
async def disable_restarts_from_seed(dut):
    await enabled(dut, 0)
    await collect(dut, 5)
    dut.enable.value = 0
    await FallingEdge(dut.clk)
    assert value(dut.word) == 0, "word not cleared while disabled"
    dut.enable.value = 1
    bits = await collect(dut, 8)
    assert np.array_equal(bits, prbs.prbs7(bits.size)), "pattern did not restart from the seed"


@cocotb.test()
@cocotb.parametrize(polynomial=["prbs7", "prbs15"])
async def pam4_words_continue_the_reference(dut, polynomial):
    await enabled(dut, int(polynomial == "prbs15"), mode=1)
    bits = await collect(dut, 520, width=64)
    reference = prbs.prbs15 if polynomial == "prbs15" else prbs.prbs7
    assert np.array_equal(bits, reference(bits.size)), f"64-bit {polynomial} words differ from larix.prbs"


@cocotb.test()
async def pam4_inserted_error_flips_one_bit(dut):
    await enabled(dut, 1, mode=1)
    before = await collect(dut, 3, width=64)
    dut.insert_error.value = 1
    during = await collect(dut, 1, width=64)
    dut.insert_error.value = 0
    after = await collect(dut, 4, width=64)
    bits = np.concatenate([before, during, after])
    wrong = np.flatnonzero(bits != prbs.prbs15(bits.size))
    assert list(wrong) == [192], f"errors at {list(wrong)}, expected bit 0 of the fourth word alone"
