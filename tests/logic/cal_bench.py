"""larix_cal against comparator tables, with the comparator modelled on comp_clk."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from support import RESET_CODE, comparator, expected_code, replica_tables, reset, start_clocks, value, wait_for

TABLES = replica_tables()


async def calibrate(dut, up, delay_ps=1000, restart=True):
    """Start a search and return (code, cal_fail, decisions) once done."""
    if restart:
        dut.start.value = 0
        dut.comp_up.value = 0
        await start_clocks(dut)
        await reset(dut)
    model = cocotb.start_soon(comparator(dut, up, dut.code, delay_ps))
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    clocks = await wait_for(dut, lambda: value(dut.done) == 1, 8 * 70)
    model.cancel()
    dut.comp_up.value = 0
    assert clocks is not None, "calibration never finished"
    return value(dut.code), value(dut.cal_fail), value(dut.steps)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def replica_table(dut, corner):
    up = TABLES[corner]
    code, cal_fail, _ = await calibrate(dut, up)
    assert (code, cal_fail) == expected_code(up), \
        f"{corner}: code {code}, cal_fail {cal_fail}, expected {expected_code(up)}"
    assert not cal_fail, f"{corner}: the reference is out of reach"


@cocotb.test()
@cocotb.parametrize(first_down=[1, 20, 32, 33, 45, 63])
async def final_code_rule(dut, first_down):
    up = [code < first_down for code in range(64)]
    code, cal_fail, steps = await calibrate(dut, up)
    assert (code, cal_fail) == (first_down, 0), f"ended on {code} (cal_fail {cal_fail}), expected {first_down}"
    assert steps == abs(first_down - RESET_CODE) + (2 if first_down <= RESET_CODE else 1), f"{steps} decisions"


@cocotb.test()
async def unreachable_reference_raises_cal_fail(dut):
    assert await calibrate(dut, [True] * 64) == (63, 1, 32)
    assert value(dut.busy) == 0
    code, cal_fail, _ = await calibrate(dut, [False] * 64, restart=False)
    assert (code, cal_fail) == (0, 1)
    code, cal_fail, _ = await calibrate(dut, [code < 40 for code in range(64)], restart=False)
    assert (code, cal_fail) == (40, 0), "a new start did not clear cal_fail"


@cocotb.test()
async def slow_comparator_answer_is_still_taken(dut):
    up = [code < 36 for code in range(64)]
    assert await calibrate(dut, up, delay_ps=3500) == (36, 0, 5)


@cocotb.test()
async def code_settles_before_each_comparator_edge(dut):
    up = [code < 40 for code in range(64)]
    changes, rises = [], []

    async def watch_code():
        while True:
            await dut.code.value_change
            changes.append(get_sim_time(unit="ps"))

    async def watch_clock():
        while True:
            await RisingEdge(dut.comp_clk)
            rises.append(get_sim_time(unit="ps"))

    cocotb.start_soon(watch_code())
    cocotb.start_soon(watch_clock())
    await calibrate(dut, up)
    periods = {b - a for a, b in zip(rises, rises[1:])}
    assert periods == {16000}, f"comp_clk periods {periods} ps"
    for change in changes:
        following = [rise for rise in rises if rise > change]
        assert not following or following[0] - change >= 8000, f"code changed {following[0] - change} ps before a rise"
