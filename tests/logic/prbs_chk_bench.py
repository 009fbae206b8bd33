"""larix_prbs_chk on words made by larix.prbs, in NRZ and PAM4 mode."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from larix import prbs
from support import reset, start_clocks, value, words_from_bits


async def started(dut, prbs15, mode=0):
    await start_clocks(dut)
    dut.enable.value = 0
    dut.prbs15.value = prbs15
    dut.mode.value = mode
    dut.clear.value = 0
    dut.word.value = 0
    await reset(dut)
    dut.enable.value = 1


async def send(dut, words):
    """Drive one word a clock and return lock after each."""
    locks = []
    for word in words:
        dut.word.value = word
        await FallingEdge(dut.clk)
        locks.append(value(dut.locked))
    return locks


def pattern(prbs15, words, offset=0, width=32):
    make = prbs.prbs15 if prbs15 else prbs.prbs7
    bits = make(width * (words + offset))[width * offset:]
    return bits


async def count_flips(dut, prbs15, flips, mode=0):
    """Lock on 8 words, send 32 with flips at the given bits, then one clean word so the count of the
    last word has come in."""
    width = 64 if mode else 32
    await started(dut, prbs15, mode)
    bits = pattern(prbs15, 41, offset=3, width=width)
    locks = await send(dut, words_from_bits(bits[:width * 8], width))
    assert locks[-1] == 1, f"no lock after 8 words: {locks}"
    assert value(dut.errors) == 0, "errors counted before any flip"

    sent = bits[width * 8:].copy()
    for position in flips:
        assert position < 32 * width
        sent[position] ^= 1
    locks = await send(dut, words_from_bits(sent, width))
    assert all(locks), "lock lost on single-bit errors"
    assert value(dut.errors) == len(flips), f"counted {value(dut.errors)} errors for {len(flips)} flips"


# bit 0 of a word, two bits in one word, neighbouring bits across a word boundary
FLIPS = [5, 64, 70, 127, 128, 300, 301, 302, 640]


@cocotb.test()
async def prbs7_errors_counted_exactly(dut):
    await count_flips(dut, 0, FLIPS)


@cocotb.test()
async def prbs15_errors_counted_exactly(dut):
    await count_flips(dut, 1, FLIPS)


# bit 0 of a word, both bits of one symbol, neighbouring bits across a word boundary, the last bit of a word
PAM4_FLIPS = [0, 64, 200, 201, 511, 512, 513, 1000, 2047]


@cocotb.test()
@cocotb.parametrize(polynomial=["prbs7", "prbs15"])
async def pam4_errors_counted_exactly(dut, polynomial):
    await count_flips(dut, int(polynomial == "prbs15"), PAM4_FLIPS, mode=1)


@cocotb.test()
async def no_lock_on_zeros_or_noise(dut):
    await started(dut, 0)
    locks = await send(dut, [0] * 12)
    noise = np.random.default_rng(7).integers(0, 1 << 32, 40, dtype=np.uint64)
    locks += await send(dut, [int(word) for word in noise])
    assert not any(locks), "locked on zeros or random words"


@cocotb.test()
async def wrong_polynomial_never_locks(dut):
    await started(dut, 1)
    locks = await send(dut, words_from_bits(pattern(0, 30)))
    assert not any(locks), "PRBS15 checker locked on PRBS7"


@cocotb.test()
async def lock_lost_on_garbage_and_regained(dut):
    await started(dut, 0)
    locks = await send(dut, words_from_bits(pattern(0, 8)))
    assert locks[-1] == 1
    noise = np.random.default_rng(3).integers(0, 1 << 32, 6, dtype=np.uint64)
    locks = await send(dut, [int(word) for word in noise])
    assert locks[-1] == 0, f"lock held through random words: {locks}"
    locks = await send(dut, words_from_bits(pattern(0, 8, offset=11)))
    assert locks[-1] == 1, f"no lock again on PRBS7: {locks}"

    assert value(dut.errors) > 0, "random words counted no errors"

    following = words_from_bits(pattern(0, 2, offset=19))
    dut.clear.value = 1
    await send(dut, following[:1])
    dut.clear.value = 0
    await send(dut, following[1:])
    assert value(dut.errors) == 0, "clear left a count"
