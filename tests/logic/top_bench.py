"""larix_top through its register bus: bring-up in both modes, calibration, level training, loopback and lanes."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from larix import pam4, prbs
from larix.model import read_code_file, read_pam4_code_file
from support import (BIAS_TIMED_OUT, CAL_OUT_OF_RANGE, CLEAR_ERRORS, CONTROL, DATA_ON, ERRORS, FAIL, FFE,
                     INSERT_ERROR, LEVEL, LEVEL_CHOP, LEVEL_CODES, LEVEL_OUT_OF_RANGE, LEVEL_TRAIN, MODE, NO_ERROR,
                     OFFSET_MV, PAM4, PRBS15, RESET_CODE, RUN, START, STATUS, SWITCH, TERM, TRIM, TRIM_CODES,
                     TRIM_RESET, Bus, Pads, comparator, expected_code, expected_training, level_sense, level_tables,
                     pam4_trace_for, replica_tables, reset, rlm, start_clocks, trace_for, value)

TABLES = replica_tables()
LEVELS, _ = level_tables()
FFE_CODE = read_code_file()
PAM4_FFE_CODE = read_pam4_code_file()
FFE_CODES = PAM4_FFE_CODE << 4 | FFE_CODE


async def started(dut, up=None, bias_after=100):
    dut.bias_ready.value = 0
    dut.comp_up.value = 0
    dut.level_high.value = 0
    bus = Bus(dut)
    await start_clocks(dut, dut.c90)
    await reset(dut)
    if up is not None:
        cocotb.start_soon(comparator(dut, up, dut.cal_code))
    if bias_after is not None:
        cocotb.start_soon(raise_bias(dut, bias_after))
    return bus


async def raise_bias(dut, clocks):
    for _ in range(clocks):
        await FallingEdge(dut.clk)
    dut.bias_ready.value = 1


async def settle(bus, limit):
    """Poll STATUS until the sequencer stops in RUN or FAIL."""
    for _ in range(limit):
        status = await bus.read(STATUS)
        if status & 7 in (RUN, FAIL):
            return status
    raise AssertionError(f"sequencer still busy after {limit} reads, STATUS {status:#x}")


def fields(status):
    return {"state": status & 7, "status_code": (status >> 4) & 7, "cal_fail": (status >> 8) & 1,
            "locked": (status >> 9) & 1}


async def level_status(bus):
    level, codes = await bus.read(LEVEL), await bus.read(LEVEL_CODES)
    return {"busy": level & 1, "level_fail": (level >> 1) & 1, "first": codes & 31, "second": (codes >> 8) & 31}


async def pam4_started(dut, corner, offset=0.0, levels=None, bias_after=100):
    """larix_top with the termination comparator of the corner and level_sense on its lanes."""
    bus = await started(dut, TABLES[corner], bias_after)
    pads = Pads(dut, LEVELS[corner] if levels is None else levels)
    cocotb.start_soon(level_sense(dut, pads, offset))
    return bus


async def run_state(bus, limit=3000):
    """STATUS fields once the sequencer stops in RUN or FAIL."""
    return fields(await settle(bus, limit))


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def bring_up_with_replica_table(dut, corner):
    up = TABLES[corner]
    code, _ = expected_code(up)
    trace = trace_for(dut, corner)
    try:
        bus = await started(dut, up)
        await bus.write(FFE, FFE_CODES)
        await bus.write(CONTROL, START)
        status = fields(await settle(bus, 3000))
        assert status == {"state": RUN, "status_code": NO_ERROR, "cal_fail": 0, "locked": 1}, f"{corner}: {status}"
        assert await bus.read(TERM) == code and value(dut.term) == code, \
            f"{corner}: term {value(dut.term)}, expected {code}"
        assert await bus.read(ERRORS) == 0
        assert value(dut.ffe) == FFE_CODE, f"{corner}: ffe {value(dut.ffe)}, expected {FFE_CODE}"
    finally:
        if trace:
            trace.write()


@cocotb.test()
async def unreachable_reference_sets_cal_fail_and_status(dut):
    bus = await started(dut, [True] * 64)
    await bus.write(CONTROL, START)
    status = fields(await settle(bus, 3000))
    assert status == {"state": FAIL, "status_code": CAL_OUT_OF_RANGE, "cal_fail": 1, "locked": 0}, status
    assert value(dut.cal_fail) == 1 and value(dut.cal_code) == 63
    assert await bus.read(TERM) == RESET_CODE, "a failed calibration loaded the termination code"
    lanes = set()
    for _ in range(40):
        await FallingEdge(dut.c90)
        lanes.add(value(dut.lanes))
    assert lanes == {0}, "data on after a failed calibration"


@cocotb.test()
async def bias_time_out_sets_status(dut):
    bus = await started(dut, [code < 30 for code in range(64)], bias_after=None)
    await bus.write(CONTROL, START)
    status = fields(await settle(bus, 2500))
    assert status == {"state": FAIL, "status_code": BIAS_TIMED_OUT, "cal_fail": 0, "locked": 0}, status
    assert value(dut.comp_clk) == 0 and value(dut.cal_code) == RESET_CODE, "calibration ran without bias"


@cocotb.test()
@cocotb.parametrize(polynomial=["prbs7", "prbs15"])
async def generator_against_checker(dut, polynomial):
    select = PRBS15 if polynomial == "prbs15" else 0
    bus = await started(dut, bias_after=None)
    await bus.write(CONTROL, DATA_ON | select)
    for _ in range(20):
        if fields(await bus.read(STATUS))["locked"]:
            break
    assert fields(await bus.read(STATUS))["locked"], "checker did not lock on the looped-back pattern"
    assert await bus.read(ERRORS) == 0

    for inserted in range(1, 8):
        await bus.write(CONTROL, DATA_ON | select | INSERT_ERROR)
        for _ in range(inserted):
            await FallingEdge(dut.clk)
    for _ in range(4):
        await FallingEdge(dut.clk)
    count = await bus.read(ERRORS)
    assert count == 7, f"{polynomial}: checker counted {count} of 7 inserted errors"
    assert fields(await bus.read(STATUS))["locked"]

    await bus.write(CONTROL, DATA_ON | select | CLEAR_ERRORS)
    assert await bus.read(ERRORS) == 0


@cocotb.test()
async def lanes_carry_prbs7_from_the_seed(dut):
    bus = await started(dut, bias_after=None)
    gathered = []

    async def gather():
        while True:
            await FallingEdge(dut.c90)
            gathered.append([(value(dut.lanes) >> lane) & 1 for lane in range(8)])

    task = cocotb.start_soon(gather())
    await bus.write(CONTROL, DATA_ON)
    for _ in range(60):
        await FallingEdge(dut.clk)
    task.cancel()

    serial = prbs.serial_from_lanes(np.array(gathered, dtype=np.uint8).T)
    first = int(np.flatnonzero(serial)[0])
    assert first % 8 == 0, f"first bit on lane {first % 8}, expected lane 0"
    sent = serial[first:first + 32 * 40]
    assert np.array_equal(sent, prbs.prbs7(sent.size)), "lanes do not carry PRBS7 from the seed, lane 0 first"


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def pam4_bring_up_with_level_tables(dut, corner):
    levels = LEVELS[corner]
    expected = expected_training(levels)
    trace = pam4_trace_for(dut, corner)
    pins = []

    async def watch_trim():
        while True:
            await dut.trim.value_change
            pins.append(value(dut.trim))

    try:
        bus = await pam4_started(dut, corner)
        cocotb.start_soon(watch_trim())
        await bus.write(FFE, FFE_CODES)
        await bus.write(MODE, PAM4)
        await bus.write(CONTROL, START)
        status = await run_state(bus)
        assert status == {"state": RUN, "status_code": NO_ERROR, "cal_fail": 0, "locked": 1}, f"{corner}: {status}"
        trim = await bus.read(TRIM)
        assert trim == value(dut.trim) == expected.code, f"{corner}: trim {trim}, expected {expected}"
        assert rlm(levels[trim]) >= 0.95, f"{corner}: trim {trim} gives RLM {rlm(levels[trim]):.4f}"
        level = await level_status(bus)
        assert level == {"busy": 0, "level_fail": 0, "first": expected.first, "second": expected.second}, level
        assert await bus.read(TERM) == expected_code(TABLES[corner])[0]
        assert await bus.read(ERRORS) == 0
        assert value(dut.ffe) == PAM4_FFE_CODE, f"{corner}: ffe {value(dut.ffe)} in PAM4, expected {PAM4_FFE_CODE}"

        # the pins walk up from 0 and down from 31 a code a decision, then go once to the result,
        # with no glitch between
        up = list(range(0, expected.first + 1))
        down = list(range(31, expected.second - 1, -1))
        walked = up + down + ([expected.code] if expected.code != expected.second else [])
        assert pins == walked, f"trim pins went {pins}"
    finally:
        if trace:
            trace.write()


# PR1 through the register bus, one case a method
@cocotb.test()
@cocotb.parametrize(method=["complement", "chop"])
async def pam4_planted_offset(dut, method):
    levels = LEVELS["ss"]
    chop = method == "chop"
    expected = expected_training(levels, OFFSET_MV, chop)
    bus = await pam4_started(dut, "ss", OFFSET_MV)
    await bus.write(MODE, PAM4 | (LEVEL_CHOP if chop else 0))
    await bus.write(CONTROL, START)
    status = await run_state(bus)
    assert status["state"] == RUN, status
    trim = await bus.read(TRIM)
    assert rlm(levels[trim]) >= 0.95, f"{method}: trim {trim} gives RLM {rlm(levels[trim]):.4f}"
    assert trim == expected.code, f"{method}: trim {trim}, expected {expected}"


@cocotb.test()
async def unreachable_trim_sets_level_fail_and_status(dut):
    flat = LEVELS["tt"] * 0 + [-150.0, -50.0, 50.0, 150.0]
    flat[:, 3] += 100.0
    bus = await pam4_started(dut, "tt", levels=flat)
    await bus.write(MODE, PAM4)
    await bus.write(CONTROL, START)
    status = await run_state(bus)
    assert status == {"state": FAIL, "status_code": LEVEL_OUT_OF_RANGE, "cal_fail": 0, "locked": 0}, status
    level = await level_status(bus)
    assert level["level_fail"] == 1 and level["first"] == 0, level
    assert await bus.read(TRIM) == TRIM_RESET, "a failed training loaded the trim code"
    lanes = set()
    for _ in range(40):
        await FallingEdge(dut.c90)
        lanes.add(value(dut.lanes))
    assert lanes == {0}, "data on after a failed level training"


# PR5: after PAM4, NRZ holds the trim code and never trains, and PAM4 trains again. The reset
# code is where the training lands on the tt levels, so the crossing moves four codes down here,
# or an NRZ that fell back to the reset code would go unseen.
@cocotb.test()
async def pam4_nrz_pam4_without_false_failure(dut):
    levels = LEVELS["tt"][np.minimum(np.arange(TRIM_CODES) + 4, TRIM_CODES - 1)]
    expected = expected_training(levels)
    assert expected.code != TRIM_RESET, f"the training lands on the reset code {TRIM_RESET}"
    bus = await pam4_started(dut, "tt", levels=levels)
    states = []

    async def watch():
        while True:
            await FallingEdge(dut.clk)
            states.append((value(dut.seq_state), value(dut.mode), value(dut.level_busy)))

    cocotb.start_soon(watch())
    await bus.write(MODE, PAM4)
    await bus.write(CONTROL, START)
    assert (await run_state(bus))["state"] == RUN
    assert await bus.read(TRIM) == expected.code

    await bus.write(MODE, 0)
    for _ in range(30):
        await FallingEdge(dut.clk)
    status = await run_state(bus)
    assert status == {"state": RUN, "status_code": NO_ERROR, "cal_fail": 0, "locked": 1}, f"NRZ: {status}"
    assert await bus.read(TRIM) == expected.code, "NRZ moved the trim code"
    assert (await level_status(bus))["level_fail"] == 0

    await bus.write(MODE, PAM4)
    for _ in range(30):
        await FallingEdge(dut.clk)
    status = await run_state(bus)
    assert status == {"state": RUN, "status_code": NO_ERROR, "cal_fail": 0, "locked": 1}, f"PAM4 again: {status}"
    assert await bus.read(TRIM) == expected.code

    # data off for the change to NRZ, two trainings, none in NRZ
    seen = [state for state, _, _ in states]
    entries = sum(1 for before, after in zip(seen, seen[1:]) if after == LEVEL_TRAIN != before)
    assert SWITCH in seen, "the change to NRZ did not turn the data off"
    assert FAIL not in seen and entries == 2, f"{entries} trainings"
    assert not any(busy for _, mode, busy in states if mode == 0), "the level training ran in NRZ"


@cocotb.test()
@cocotb.parametrize(polynomial=["prbs7", "prbs15"])
async def pam4_generator_against_checker(dut, polynomial):
    select = PRBS15 if polynomial == "prbs15" else 0
    bus = await started(dut, bias_after=None)
    await bus.write(MODE, PAM4)
    await bus.write(CONTROL, DATA_ON | select)
    for _ in range(20):
        if fields(await bus.read(STATUS))["locked"]:
            break
    assert fields(await bus.read(STATUS))["locked"], "checker did not lock on the looped-back PAM4 pattern"
    assert await bus.read(ERRORS) == 0

    for inserted in range(1, 8):
        await bus.write(CONTROL, DATA_ON | select | INSERT_ERROR)
        for _ in range(inserted):
            await FallingEdge(dut.clk)
    for _ in range(4):
        await FallingEdge(dut.clk)
    count = await bus.read(ERRORS)
    assert count == 7, f"{polynomial}: checker counted {count} of 7 inserted errors"
    assert fields(await bus.read(STATUS))["locked"]


@cocotb.test()
async def pam4_lanes_carry_prbs7_symbols_from_the_seed(dut):
    bus = await started(dut, bias_after=None)
    gathered = []

    async def gather():
        while True:
            await FallingEdge(dut.c90)
            gathered.append([(value(dut.lanes) >> lane) & 1 for lane in range(16)])

    task = cocotb.start_soon(gather())
    await bus.write(MODE, PAM4)
    await bus.write(CONTROL, DATA_ON)
    for _ in range(60):
        await FallingEdge(dut.clk)
    task.cancel()

    lanes = np.array(gathered, dtype=np.uint8).T
    symbols = pam4.symbols_from_lanes(prbs.serial_from_lanes(lanes[:8]), prbs.serial_from_lanes(lanes[8:]))
    first = int(np.flatnonzero(symbols)[0])
    assert first % 8 == 0, f"first symbol on lane {first % 8}, expected lane 0"
    sent = symbols[first:first + 32 * 40]
    expected = pam4.symbols_from_bits(prbs.prbs7(2 * sent.size))
    assert np.array_equal(sent, expected), "lanes do not carry PRBS7 symbols from the seed, lane 0 first"
