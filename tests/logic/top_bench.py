"""larix_top through its register bus: bring-up, calibration, loopback and lanes."""

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from larix import prbs
from larix.model import read_code_file
from support import (BIAS_TIMED_OUT, CAL_OUT_OF_RANGE, CLEAR_ERRORS, CONTROL, DATA_ON, ERRORS, FAIL, FFE,
                     INSERT_ERROR, NO_ERROR, PRBS15, RESET_CODE, RUN, START, STATUS, TERM, Bus, comparator,
                     expected_code, replica_tables, reset, start_clocks, trace_for, value)

TABLES = replica_tables()
FFE_CODE = read_code_file()


async def started(dut, up=None, bias_after=100):
    dut.bias_ready.value = 0
    dut.comp_up.value = 0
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


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def bring_up_with_replica_table(dut, corner):
    up = TABLES[corner]
    code, _ = expected_code(up)
    trace = trace_for(dut, corner)
    try:
        bus = await started(dut, up)
        await bus.write(FFE, FFE_CODE)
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
