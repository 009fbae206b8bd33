"""larix_regs: reset values, write and read back, pulses, status fields."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from support import (CALIBRATION, CLEAR_ERRORS, CONTROL, DATA_ON, ERRORS, FEEDBACK, FFE, INSERT_ERROR, LEVEL,
                     LEVEL_CHOP, LEVEL_CODES, MODE, PAM4, PRBS15, START, STATUS, TERM, TRIM, TRIM_RESET, Bus, reset,
                     start_clocks, value)

PULSES = {"start": START, "insert_error": INSERT_ERROR, "clear_errors": CLEAR_ERRORS}
STATUS_INPUTS = ["cal_load", "cal_code", "cal_steps", "seq_state", "status_code", "cal_busy", "cal_fail",
                 "locked", "errors", "level_load", "level_code", "level_steps", "level_busy", "level_fail",
                 "level_first", "level_second"]


async def started(dut):
    for name in STATUS_INPUTS:
        getattr(dut, name).value = 0
    bus = Bus(dut)
    await start_clocks(dut)
    await reset(dut)
    return bus


@cocotb.test()
async def reset_values(dut):
    bus = await started(dut)
    expected = {CONTROL: 0, FEEDBACK: 0x44, FFE: 0x33, TERM: 32, STATUS: 0, ERRORS: 0, CALIBRATION: 0, MODE: 0,
                TRIM: TRIM_RESET, LEVEL: 0, LEVEL_CODES: 0}
    for address, reset_value in expected.items():
        read = await bus.read(address)
        assert read == reset_value, f"register {address} reads {read:#x} after reset, expected {reset_value:#x}"
    names = ["fb1", "fb2", "ffe", "term", "prbs15", "data_on", "mode", "level_chop", "trim"]
    pins = {name: value(getattr(dut, name)) for name in names}
    assert pins == {"fb1": 4, "fb2": 4, "ffe": 3, "term": 32, "prbs15": 0, "data_on": 0, "mode": 0, "level_chop": 0,
                    "trim": TRIM_RESET}, pins
    for address in range(11, 16):
        assert await bus.read(address) == 0, f"unmapped address {address} reads non-zero"


@cocotb.test()
async def write_and_read_back(dut):
    bus = await started(dut)
    cases = [
        (FEEDBACK, 0x0073, 0x73, {"fb1": 3, "fb2": 7}),
        (FEEDBACK, 0xFF8C, 0x04, {"fb1": 4, "fb2": 0}),
        (FFE, 0xFFF5, 0x75, {"ffe": 5}),
        (TERM, 0xFFD9, 0x19, {"term": 25}),
        (TERM, 0x002A, 0x2A, {"term": 42}),
        (CONTROL, PRBS15 | DATA_ON, PRBS15 | DATA_ON, {"prbs15": 1, "data_on": 1}),
        (CONTROL, DATA_ON, DATA_ON, {"prbs15": 0, "data_on": 1}),
        (MODE, 0xFFFF, PAM4 | LEVEL_CHOP, {"mode": 1, "level_chop": 1}),
        (MODE, 0xFFFD, PAM4, {"mode": 1, "level_chop": 0}),
        (MODE, LEVEL_CHOP, LEVEL_CHOP, {"mode": 0, "level_chop": 1}),
        (TRIM, 0xFFF3, 0x13, {"trim": 19}),
        (TRIM, 0x0005, 0x05, {"trim": 5}),
    ]
    for address, written, read_back, pins in cases:
        await bus.write(address, written)
        read = await bus.read(address)
        assert read == read_back, f"register {address}: wrote {written:#x}, read {read:#x}, expected {read_back:#x}"
        for name, expected in pins.items():
            assert value(getattr(dut, name)) == expected, f"{name} pin is {value(getattr(dut, name))}, expected {expected}"
    for address in (STATUS, ERRORS, CALIBRATION, LEVEL, LEVEL_CODES):
        await bus.write(address, 0xFFFF)
        assert await bus.read(address) == 0, f"read-only register {address} took a write"


@cocotb.test()
async def ffe_code_follows_the_mode(dut):
    bus = await started(dut)
    await bus.write(FFE, 0x35)
    assert value(dut.ffe) == 5, f"NRZ ffe {value(dut.ffe)}, expected 5"
    await bus.write(MODE, PAM4)
    assert value(dut.ffe) == 3, f"PAM4 ffe {value(dut.ffe)}, expected 3"
    await bus.write(MODE, 0)
    assert value(dut.ffe) == 5, f"NRZ ffe {value(dut.ffe)} after PAM4, expected 5"


@cocotb.test()
async def control_pulses_last_one_clock(dut):
    bus = await started(dut)
    for name, bit in PULSES.items():
        highs = []

        async def count():
            while True:
                await RisingEdge(dut.clk)
                await Timer(1, unit="ps")
                highs.append(value(getattr(dut, name)))

        task = cocotb.start_soon(count())
        await bus.write(CONTROL, bit | DATA_ON)
        for _ in range(4):
            await FallingEdge(dut.clk)
        task.cancel()
        assert sum(highs) == 1, f"{name} was high for {sum(highs)} clocks"
        assert await bus.read(CONTROL) == DATA_ON, f"{name} reads back"
        assert value(dut.data_on) == 1


@cocotb.test()
async def calibration_loads_term_and_bus_wins(dut):
    bus = await started(dut)
    await FallingEdge(dut.clk)
    dut.cal_code.value = 45
    dut.cal_load.value = 1
    await FallingEdge(dut.clk)
    dut.cal_load.value = 0
    assert await bus.read(TERM) == 45, "calibration result not loaded"
    assert value(dut.term) == 45

    dut.cal_code.value = 12
    dut.cal_load.value = 1
    await bus.write(TERM, 20)
    dut.cal_load.value = 0
    assert await bus.read(TERM) == 20, "bus write did not win over the calibration load"


@cocotb.test()
async def status_fields(dut):
    bus = await started(dut)
    fields = [("seq_state", 5, 5 << 0), ("cal_busy", 1, 1 << 3), ("status_code", 3, 3 << 4),
              ("cal_fail", 1, 1 << 8), ("locked", 1, 1 << 9)]
    for name, setting, expected in fields:
        for other in fields:
            getattr(dut, other[0]).value = 0
        getattr(dut, name).value = setting
        read = await bus.read(STATUS)
        assert read == expected, f"{name}={setting} reads {read:#x}, expected {expected:#x}"
    dut.errors.value = 0xBEEF
    assert await bus.read(ERRORS) == 0xBEEF
    dut.cal_code.value = 37
    dut.cal_steps.value = 100
    assert await bus.read(CALIBRATION) == (100 << 8) | 37


@cocotb.test()
async def level_training_loads_trim_and_bus_wins(dut):
    bus = await started(dut)
    await FallingEdge(dut.clk)
    dut.level_code.value = 13
    dut.level_load.value = 1
    await FallingEdge(dut.clk)
    dut.level_load.value = 0
    assert await bus.read(TRIM) == 13, "level training result not loaded"
    assert value(dut.trim) == 13

    dut.level_code.value = 27
    dut.level_load.value = 1
    await bus.write(TRIM, 3)
    dut.level_load.value = 0
    assert await bus.read(TRIM) == 3, "bus write did not win over the level training load"
    assert value(dut.trim) == 3


@cocotb.test()
async def level_status_fields(dut):
    bus = await started(dut)
    await bus.write(MODE, PAM4)
    fields = [("level_busy", 1, 1 << 0), ("level_fail", 1, 1 << 1), ("level_steps", 93, 93 << 8)]
    for name, setting, expected in fields:
        for other in fields:
            getattr(dut, other[0]).value = 0
        getattr(dut, name).value = setting
        read = await bus.read(LEVEL)
        assert read == expected, f"{name}={setting} reads {read:#x}, expected {expected:#x}"
    dut.level_first.value = 21
    dut.level_second.value = 6
    assert await bus.read(LEVEL_CODES) == (6 << 8) | 21

    # PR5: a failure left from PAM4 does not show in NRZ
    dut.level_steps.value = 0
    dut.level_fail.value = 1
    await bus.write(MODE, 0)
    assert await bus.read(LEVEL) == 0, "level_fail reads 1 in NRZ mode"
