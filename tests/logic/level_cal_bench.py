"""larix_level_cal against the level tables, with level_sense modelled on the word it sends."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from support import (OFFSET_MV, PATTERN_0222, PATTERN_3111, TRIM_RESET, LevelComparator, expected_training,
                     level_tables, pad_mean, reset, rlm, start_clocks, symbols_word, value, wait_for, word_symbols)

TABLES, _ = level_tables()
CORNERS = ["tt", "ss", "ff"]
METHODS = ["complement", "chop"]
WORD_3111 = symbols_word(PATTERN_3111)
WORD_0222 = symbols_word(PATTERN_0222)


async def level_sense(dut, levels, offset, seen, delay_ps=1000):
    """Decides on the rising comp_clk from the word, trim code and swap, resets while it is low."""
    comparator = LevelComparator(offset)
    dut.level_high.value = 0
    while True:
        await RisingEdge(dut.comp_clk)
        word, code, swap = value(dut.word), value(dut.code), value(dut.swap)
        answer = comparator.decide(pad_mean(levels[code], word_symbols(word)), swap)
        seen.append((word, swap, code, answer))
        await Timer(delay_ps, unit="ps")
        dut.level_high.value = int(answer)
        await FallingEdge(dut.comp_clk)
        await Timer(200, unit="ps")
        dut.level_high.value = 0


async def train(dut, levels, offset=0.0, chop=False, restart=True):
    """One training from the reset trim code: (code, level_fail, first, second, steps) and what
    the comparator saw at each edge."""
    if restart:
        dut.start.value = 0
        dut.chop.value = 0
        dut.start_code.value = TRIM_RESET
        dut.level_high.value = 0
        await start_clocks(dut)
        await reset(dut)
    seen = []
    model = cocotb.start_soon(level_sense(dut, levels, offset, seen))
    dut.start_code.value = TRIM_RESET
    dut.chop.value = int(chop)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    clocks = await wait_for(dut, lambda: value(dut.done) == 1, 4096)
    model.cancel()
    dut.level_high.value = 0
    assert clocks is not None, "level training never finished"
    assert value(dut.busy) == 0
    result = tuple(value(getattr(dut, name)) for name in ["code", "level_fail", "first_code", "second_code", "steps"])
    return result, seen


def check(corner, levels, offset, chop, result):
    code, fail, first, second, steps = result
    expected = expected_training(levels, offset, chop)
    assert not fail, f"{corner}: level_fail with searches ending on {first} and {second}"
    trained = rlm(levels[code])
    assert trained >= 0.95, f"{corner}: code {code} (searches {first}, {second}) gives RLM {trained:.4f}"
    assert (code, first, second, steps) == (expected.code, expected.first, expected.second, expected.steps), \
        f"{corner}: code {code} from {first} and {second} in {steps} steps, expected {expected}"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, method=METHODS)
async def corner_tables(dut, corner, method):
    levels = TABLES[corner]
    chop = method == "chop"
    result, _ = await train(dut, levels, chop=chop)
    check(corner, levels, 0.0, chop, result)


# PR1: one inversion only, so the offset cancels in the mean of the two searches
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, offset_mv=[OFFSET_MV, -OFFSET_MV], method=METHODS)
async def planted_offset(dut, corner, offset_mv, method):
    levels = TABLES[corner]
    chop = method == "chop"
    result, _ = await train(dut, levels, offset_mv, chop)
    check(corner, levels, offset_mv, chop, result)


@cocotb.test()
@cocotb.parametrize(method=METHODS)
async def patterns_and_swap(dut, method):
    chop = method == "chop"
    _, seen = await train(dut, TABLES["tt"], OFFSET_MV, chop)
    sent = []
    for word, swap, _, _ in seen:
        if not sent or sent[-1] != (word, swap):
            sent.append((word, swap))
    second = (WORD_3111, 1) if chop else (WORD_0222, 0)
    shown = [(hex(word), swap) for word, swap in sent]
    assert sent == [(WORD_3111, 0), second], \
        f"{method}: sent {shown}, expected {hex(WORD_3111)} unswapped, then {hex(second[0])} with swap {second[1]}"


@cocotb.test()
async def unreachable_trim_raises_level_fail(dut):
    levels = TABLES["tt"]

    # answers that never change, either way
    always_high = levels * 0 + [-100.0, 100.0, 100.0, 100.0]
    (_, fail, first, _, steps), _ = await train(dut, always_high)
    assert (fail, first, steps) == (1, 0, 1), f"fail {fail}, first {first}, {steps} steps"
    always_low = levels * 0 + [-100.0, -100.0, -100.0, 100.0]
    (_, fail, first, _, _), _ = await train(dut, always_low, restart=False)
    assert (fail, first) == (1, 31), f"fail {fail}, first {first}"

    # an offset past the range
    (_, fail, first, _, _), _ = await train(dut, levels, -200.0, restart=False)
    assert (fail, first) == (1, 31), f"fail {fail}, first {first}"
    (_, fail, _, _, _), _ = await train(dut, levels, restart=False)
    assert fail == 0, "a new start did not clear level_fail"


@cocotb.test()
async def second_search_saturates(dut):
    skewed = TABLES["tt"].copy()
    skewed[:, [0, 2]] -= 400.0
    (_, fail, first, second, steps), _ = await train(dut, skewed)
    expected = expected_training(skewed)
    assert expected.level_fail and expected.second == 0
    assert (fail, first, second, steps) == (1, expected.first, expected.second, expected.steps), \
        f"fail {fail}, searches {first} and {second} in {steps} steps, expected {expected}"


@cocotb.test()
async def settling_before_each_comparator_edge(dut):
    codes, patterns, rises = [], [], []

    async def watch(signal, into):
        while True:
            await signal.value_change
            into.append(get_sim_time(unit="ps"))

    async def watch_starts():
        while True:
            await RisingEdge(dut.busy)
            patterns.append(get_sim_time(unit="ps"))

    async def watch_rises():
        while True:
            await RisingEdge(dut.comp_clk)
            rises.append(get_sim_time(unit="ps"))

    dut.start.value = 0
    dut.level_high.value = 0
    await start_clocks(dut)
    await reset(dut)
    for task in [watch(dut.code, codes), watch(dut.word, patterns), watch(dut.swap, patterns)]:
        cocotb.start_soon(task)
    cocotb.start_soon(watch_starts())
    cocotb.start_soon(watch_rises())
    for chop in (False, True):
        await train(dut, TABLES["ss"], OFFSET_MV, chop, restart=False)

    settle, first_settle = value(dut.SETTLE) * 2000, value(dut.FIRST_SETTLE) * 2000
    firsts = 0
    for rise in rises:
        code_age = rise - max([change for change in codes if change < rise], default=0)
        pattern_age = rise - max(change for change in patterns if change < rise)
        assert code_age >= settle, f"trim code changed {code_age} ps before a comparator edge"
        assert pattern_age >= first_settle, f"pattern or swap changed {pattern_age} ps before a comparator edge"
        firsts += pattern_age == first_settle
    assert firsts == 4, f"{firsts} steps waited for the pattern, expected one a search"
