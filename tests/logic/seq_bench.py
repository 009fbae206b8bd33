"""larix_seq: bring-up order, each time-out and its status code."""

import cocotb
from cocotb.triggers import FallingEdge

from support import (BIAS, BIAS_TIMED_OUT, CAL_OUT_OF_RANGE, CAL_TIMED_OUT, CALIBRATE, FAIL, IDLE, LOCK,
                     LOCK_TIMED_OUT, NO_ERROR, RUN, reset, start_clocks, value, wait_for)


def timeouts(dut):
    return {name: value(getattr(dut, name)) for name in ("BIAS_TIMEOUT", "CAL_TIMEOUT", "LOCK_TIMEOUT")}


async def started(dut):
    for name in ("start", "bias_ready", "cal_done", "cal_fail", "locked"):
        getattr(dut, name).value = 0
    await start_clocks(dut)
    await reset(dut)
    assert value(dut.state) == IDLE


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def to_calibrate(dut):
    await pulse(dut, "start")
    dut.bias_ready.value = 1
    assert await wait_for(dut, lambda: value(dut.cal_start) == 1, 10) is not None, "no cal_start"
    assert value(dut.state) == CALIBRATE


@cocotb.test()
async def bring_up_reaches_run(dut):
    await started(dut)
    await pulse(dut, "start")
    assert value(dut.state) == BIAS
    for _ in range(5):
        await FallingEdge(dut.clk)
    assert value(dut.state) == BIAS and value(dut.data_enable) == 0
    dut.bias_ready.value = 1

    starts = 0
    for _ in range(12):
        await FallingEdge(dut.clk)
        starts += value(dut.cal_start)
    assert starts == 1, f"cal_start high for {starts} clocks"
    assert value(dut.state) == CALIBRATE and value(dut.data_enable) == 0

    await pulse(dut, "cal_done")
    await FallingEdge(dut.clk)
    assert value(dut.state) == LOCK and value(dut.data_enable) == 1
    dut.locked.value = 1
    assert await wait_for(dut, lambda: value(dut.state) == RUN, 3) is not None
    assert value(dut.status_code) == NO_ERROR and value(dut.data_enable) == 1


@cocotb.test()
async def bias_time_out(dut):
    await started(dut)
    await pulse(dut, "start")
    clocks = await wait_for(dut, lambda: value(dut.state) != BIAS, 1000)
    assert value(dut.state) == FAIL and value(dut.status_code) == BIAS_TIMED_OUT
    assert clocks + 1 == timeouts(dut)["BIAS_TIMEOUT"], f"timed out after {clocks + 1} word clocks"
    assert value(dut.data_enable) == 0 and value(dut.cal_start) == 0


@cocotb.test()
async def bias_ready_just_before_the_time_out_is_taken(dut):
    await started(dut)
    await pulse(dut, "start")
    # two synchroniser flops ahead of the wait
    for _ in range(timeouts(dut)["BIAS_TIMEOUT"] - 4):
        await FallingEdge(dut.clk)
    dut.bias_ready.value = 1
    assert await wait_for(dut, lambda: value(dut.state) != BIAS, 10) is not None
    assert value(dut.state) == CALIBRATE, f"state {value(dut.state)}, status {value(dut.status_code)}"


@cocotb.test()
async def calibration_time_out(dut):
    await started(dut)
    await to_calibrate(dut)
    clocks = await wait_for(dut, lambda: value(dut.state) != CALIBRATE, 1000)
    assert value(dut.state) == FAIL and value(dut.status_code) == CAL_TIMED_OUT
    assert abs(clocks + 1 - timeouts(dut)["CAL_TIMEOUT"]) <= 1, f"timed out after {clocks + 1} word clocks"


@cocotb.test()
async def calibration_out_of_range(dut):
    await started(dut)
    await to_calibrate(dut)
    dut.cal_fail.value = 1
    await pulse(dut, "cal_done")
    await FallingEdge(dut.clk)
    assert value(dut.state) == FAIL and value(dut.status_code) == CAL_OUT_OF_RANGE
    assert value(dut.data_enable) == 0


@cocotb.test()
async def lock_time_out(dut):
    await started(dut)
    await to_calibrate(dut)
    await pulse(dut, "cal_done")
    clocks = await wait_for(dut, lambda: value(dut.state) != LOCK, 1000)
    assert value(dut.state) == FAIL and value(dut.status_code) == LOCK_TIMED_OUT
    assert abs(clocks + 1 - timeouts(dut)["LOCK_TIMEOUT"]) <= 1, f"timed out after {clocks + 1} word clocks"
    assert value(dut.data_enable) == 0


@cocotb.test()
async def start_after_failure_clears_status(dut):
    await started(dut)
    await pulse(dut, "start")
    await wait_for(dut, lambda: value(dut.state) == FAIL, 1000)
    assert value(dut.status_code) == BIAS_TIMED_OUT
    await pulse(dut, "start")
    assert value(dut.state) == BIAS and value(dut.status_code) == NO_ERROR
