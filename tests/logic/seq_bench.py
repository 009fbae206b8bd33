"""larix_seq: bring-up order in both modes, mode changes, each time-out and its status code."""

import cocotb
from cocotb.triggers import FallingEdge

from support import (BIAS, BIAS_TIMED_OUT, CAL_OUT_OF_RANGE, CAL_TIMED_OUT, CALIBRATE, FAIL, IDLE, LEVEL_OUT_OF_RANGE,
                     LEVEL_TIMED_OUT, LEVEL_TRAIN, LOCK, LOCK_TIMED_OUT, NO_ERROR, RUN, SWITCH, reset, start_clocks,
                     value, wait_for)


def timeouts(dut):
    names = ("BIAS_TIMEOUT", "CAL_TIMEOUT", "LEVEL_TIMEOUT", "LOCK_TIMEOUT")
    return {name: value(getattr(dut, name)) for name in names}


async def started(dut):
    for name in ("start", "mode", "bias_ready", "cal_done", "cal_fail", "level_done", "level_fail", "locked"):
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


class Watch:
    """Word clocks with level_start high, and the states and data_enable seen, from the falling edges."""

    def __init__(self, dut):
        self.dut = dut
        self.starts = 0
        self.states = []
        self.data = []
        self.task = cocotb.start_soon(self.record())

    async def record(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.starts += value(self.dut.level_start)
            self.states.append(value(self.dut.state))
            self.data.append(value(self.dut.data_enable))

    def stop(self):
        self.task.cancel()


async def to_run(dut, mode):
    dut.mode.value = mode
    await to_calibrate(dut)
    await pulse(dut, "cal_done")
    if mode:
        assert value(dut.state) == LEVEL_TRAIN and value(dut.data_enable) == 0
        await FallingEdge(dut.clk)
        await pulse(dut, "level_done")
    dut.locked.value = 1
    assert await wait_for(dut, lambda: value(dut.state) == RUN, 4) is not None, f"state {value(dut.state)}"


@cocotb.test()
async def pam4_bring_up_trains_after_calibration(dut):
    await started(dut)
    dut.mode.value = 1
    watch = Watch(dut)
    await to_calibrate(dut)
    await pulse(dut, "cal_done")
    assert value(dut.state) == LEVEL_TRAIN and value(dut.data_enable) == 0
    for _ in range(10):
        await FallingEdge(dut.clk)
    assert value(dut.state) == LEVEL_TRAIN and watch.starts == 1, f"level_start high for {watch.starts} clocks"
    await pulse(dut, "level_done")
    await FallingEdge(dut.clk)
    assert value(dut.state) == LOCK and value(dut.data_enable) == 1
    dut.locked.value = 1
    assert await wait_for(dut, lambda: value(dut.state) == RUN, 3) is not None
    watch.stop()
    assert value(dut.status_code) == NO_ERROR and watch.starts == 1


@cocotb.test()
async def level_time_out(dut):
    await started(dut)
    dut.mode.value = 1
    await to_calibrate(dut)
    await pulse(dut, "cal_done")
    clocks = await wait_for(dut, lambda: value(dut.state) != LEVEL_TRAIN, 1000)
    assert value(dut.state) == FAIL and value(dut.status_code) == LEVEL_TIMED_OUT
    assert abs(clocks + 2 - timeouts(dut)["LEVEL_TIMEOUT"]) <= 1, f"timed out after {clocks + 2} word clocks"
    assert value(dut.data_enable) == 0


@cocotb.test()
async def level_out_of_range(dut):
    await started(dut)
    dut.mode.value = 1
    await to_calibrate(dut)
    await pulse(dut, "cal_done")
    dut.level_fail.value = 1
    await pulse(dut, "level_done")
    await FallingEdge(dut.clk)
    assert value(dut.state) == FAIL and value(dut.status_code) == LEVEL_OUT_OF_RANGE
    for _ in range(5):
        await FallingEdge(dut.clk)
        assert value(dut.data_enable) == 0


# PR5: NRZ never trains, and a level_fail left from PAM4 stops nothing
@cocotb.test()
async def nrz_never_trains_and_ignores_level_fail(dut):
    await started(dut)
    watch = Watch(dut)
    dut.level_fail.value = 1
    await to_run(dut, 0)
    for _ in range(3):
        await pulse(dut, "level_done")
    for _ in range(5):
        await FallingEdge(dut.clk)
    watch.stop()
    assert value(dut.state) == RUN and value(dut.status_code) == NO_ERROR
    assert watch.starts == 0 and LEVEL_TRAIN not in watch.states, "NRZ bring-up ran the level training"


@cocotb.test()
async def mode_change_in_run_turns_data_off_and_trains_on_pam4(dut):
    await started(dut)
    await to_run(dut, 1)

    # to NRZ: data off for one word clock, no training
    watch = Watch(dut)
    dut.mode.value = 0
    dut.locked.value = 0
    assert await wait_for(dut, lambda: value(dut.state) == SWITCH, 3) is not None
    assert value(dut.data_enable) == 0
    await FallingEdge(dut.clk)
    assert value(dut.state) == LOCK and value(dut.data_enable) == 1
    dut.locked.value = 1
    assert await wait_for(dut, lambda: value(dut.state) == RUN, 3) is not None
    assert watch.starts == 0 and watch.data.count(0) == 1, f"{watch.starts} trainings, data off {watch.data.count(0)} clocks"

    # back to PAM4: data off while it trains
    dut.mode.value = 1
    dut.locked.value = 0
    assert await wait_for(dut, lambda: value(dut.state) == LEVEL_TRAIN, 3) is not None
    for _ in range(6):
        await FallingEdge(dut.clk)
        assert value(dut.data_enable) == 0
    await pulse(dut, "level_done")
    dut.locked.value = 1
    assert await wait_for(dut, lambda: value(dut.state) == RUN, 4) is not None
    watch.stop()
    assert watch.starts == 1 and value(dut.status_code) == NO_ERROR


@cocotb.test()
async def change_to_nrz_during_training_fails_nothing(dut):
    await started(dut)
    dut.mode.value = 1
    await to_calibrate(dut)
    await pulse(dut, "cal_done")
    assert value(dut.state) == LEVEL_TRAIN
    dut.mode.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.level_fail.value = 1
    await pulse(dut, "level_done")
    states = []
    for _ in range(4):
        await FallingEdge(dut.clk)
        states.append(value(dut.state))
    assert FAIL not in states and states[-1] == LOCK, f"states {states}"
    dut.locked.value = 1
    assert await wait_for(dut, lambda: value(dut.state) == RUN, 3) is not None
    assert value(dut.status_code) == NO_ERROR
