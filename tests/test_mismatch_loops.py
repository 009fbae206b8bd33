import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from larix import calibration, codes, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
from mismatch import LoopError  # noqa: E402

CELLS = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))


def levels_of_weight(weight, v_pp=0.3):
    """Pad levels that give an LSB weight, with v_pp as the outer level."""
    return {"v_pp": v_pp, "v_pm": v_pp * (2 - weight) / (2 + weight)}


class FakeSetup:
    corner = "tt"
    vdd = 0.7
    wiring = 2
    header = "* header\n"
    cells = "* cells\n"


# Weight and figures

def test_weight_of_known_levels():
    assert mismatch.lsb_weight(0.3, 0.1) == pytest.approx(1.0)
    assert mismatch.lsb_weight(0.3, 0.12) == pytest.approx(0.36 / 0.42)
    assert mismatch.lsb_weight(**levels_of_weight(1.1)) == pytest.approx(1.1)


def test_figures_of_made_up_levels():
    nominal = levels_of_weight(1.0)
    seeds = [levels_of_weight(1.02), levels_of_weight(0.98), levels_of_weight(1.01, v_pp=0.25)]
    figures = mismatch.loop_figures(nominal, seeds)
    # 3 x rms of 2 %, -2 % and 1 %
    assert figures["loop_weight_error_pct"] == pytest.approx(300 * math.sqrt((4 + 4 + 1) / 3 * 1e-4))
    assert figures["loop_weight_error_max_pct"] == pytest.approx(2.0)
    assert figures["loop_seeds"] == 3
    assert figures["loop_weight_nominal"] == pytest.approx(1.0)
    # the outer level moved only in the third seed, by 0.25 / 0.3 - 1
    assert figures["loop_outer_level_error_pct"] == pytest.approx(300 * abs(0.25 / 0.3 - 1) / math.sqrt(3))


def test_figures_count_a_common_shift():
    seeds = [levels_of_weight(1.03), levels_of_weight(1.03)]
    figures = mismatch.loop_figures(levels_of_weight(1.0), seeds)
    assert figures["loop_weight_error_pct"] == pytest.approx(9.0)


@pytest.mark.parametrize("v_pp, v_pm", [(None, 0.1), ("0.3", 0.1), (0.3, math.nan), (math.inf, 0.1)])
def test_a_weight_needs_real_levels(v_pp, v_pm):
    with pytest.raises(LoopError):
        mismatch.lsb_weight(v_pp, v_pm)


@pytest.mark.parametrize("v_pp, v_pm", [(0.1, 0.3), (0.3, -0.1), (0.0, 0.0), (-0.3, -0.1)])
def test_levels_out_of_order_fail(v_pp, v_pm):
    with pytest.raises(LoopError, match="outer and an inner"):
        mismatch.lsb_weight(v_pp, v_pm)


def test_a_missing_level_in_a_seed_fails():
    with pytest.raises(KeyError):
        mismatch.loop_figures(levels_of_weight(1.0), [{"v_pp": 0.3}, levels_of_weight(1.0)])


def test_one_seed_gives_no_figure():
    with pytest.raises(ValueError, match="two values"):
        mismatch.loop_figures(levels_of_weight(1.0), [levels_of_weight(1.01)])


# Reading the deck's output

LOG = """No. of Data Rows : 1
v_pp = 0.138956
mtail_pp_v = 0.132727
v_pm = 0.045833
larix run complete
"""


def test_levels_read_from_a_log():
    assert mismatch.read_level(LOG, "v_pp") == pytest.approx(0.138956)
    assert mismatch.read_level(LOG, "v_pm") == pytest.approx(0.045833)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("v_pm = 0.045833\n", ""), "0 times"),
    (LOG + "v_pm = 0.05\n", "2 times"),
    (LOG.replace("0.045833", "nan"), "not a finite number"),
    (LOG.replace("0.045833", "-inf"), "not a finite number"),
    (LOG.replace("0.045833", "0.04.5"), "not a number"),
    (LOG.replace("0.045833", "v(padp)"), "not a number"),
])
def test_a_missing_or_garbled_level_fails(text, message):
    with pytest.raises(LoopError, match=message):
        mismatch.read_level(text, "v_pm")


# The deck

def test_the_deck_flips_only_the_lsb_segment():
    deck = mismatch.loop_deck(FakeSetup(), FakeSetup.cells, 25)
    high, low, tap_high, tap_low = mismatch.GATE_LEVELS["tt"]
    sources = dict(re.findall(r"^Vg(\w+) \w+ 0 ([\d.]+)$", deck, re.MULTILINE))
    assert {name: float(value) for name, value in sources.items()} == pytest.approx(
        {"inp": high, "inn": low, "tapp": tap_high, "tapn": tap_low,
         "linp": high, "linn": low, "ltapp": tap_high, "ltapn": tap_low})
    altered = dict(re.findall(r"^alter vg(\w+) = ([\d.]+)$", deck, re.MULTILINE))
    assert {name: float(value) for name, value in altered.items()} == pytest.approx(
        {"linp": low, "linn": high, "ltapp": tap_low, "ltapn": tap_high})
    assert deck.index("v_pp = ") < deck.index("alter") < deck.index("v_pm = ")


def test_the_deck_holds_pam4_code_3_the_reset_trim_and_the_given_termination():
    deck = mismatch.loop_deck(FakeSetup(), FakeSetup.cells, 25)
    pins = {name: float(value) for name, value in re.findall(r"^Vcode_(\w+) \w+ 0 ([\d.]+)$", deck, re.MULTILINE)}

    def code(prefix, width, active_low=False):
        bits = [int(pins[f"{prefix}{bit}"] > 0) ^ active_low for bit in range(width)]
        return sum(bit << index for index, bit in enumerate(bits))

    assert pins["mode"] == pytest.approx(0.7)
    assert code("ffe_t", 3) == 3
    assert code("trim_b", 5) == codes.DEFAULTS["trim"]
    assert code("term_c", 6, active_low=True) == 25


def test_a_corner_without_gate_levels_fails():
    setup = FakeSetup()
    setup.corner = "ss_cold"
    with pytest.raises(LoopError, match="ss_cold"):
        mismatch.loop_deck(setup, setup.cells, 32)


def test_the_mismatch_netlist_holds_every_cell_of_the_loop_deck():
    with open(spice.CONFIG, "rb") as handle:
        bench = next(entry for entry in tomllib.load(handle)["bench"] if entry["name"] == "mismatch")
    deck = mismatch.loop_deck(FakeSetup(), FakeSetup.cells, 32)
    # an instance names its subcircuit last, before any parameters
    used = {next(word for word in reversed(line.split()) if "=" not in word)
            for line in deck.splitlines() if line[:1] == "X"}
    # the receiver's input comes from the channel's own file
    assert used - {"receiver_input"} <= set(bench["cell"])


# Draws

def test_loop_draws_cover_every_device_of_the_output_cell_and_the_bias():
    offsets = mismatch.draw_loop_offsets(11, CELLS)
    expected = set()
    for cell in ("cscg", "bias"):
        devices = calibration.subcircuit_devices(CELLS, cell)
        expected |= {(cell, name) for name, _ in devices}
        written = calibration.apply_offsets(CELLS, offsets)
        assert sum("delvtrand=" in line for line in calibration._subcircuit_body(written, cell)) == len(devices)
    assert set(offsets) == expected


def test_loop_draws_are_fixed_by_the_seed_and_apart_from_the_calibration_draws():
    assert mismatch.draw_loop_offsets(11, CELLS) == mismatch.draw_loop_offsets(11, CELLS)
    assert mismatch.draw_loop_offsets(11, CELLS) != mismatch.draw_loop_offsets(23, CELLS)
    fins = {(cell, name): count for cell in ("cscg", "bias") for name, count in calibration.subcircuit_devices(CELLS, cell)}
    standard = [value * math.sqrt(fins[key]) / calibration.SIGMA_VT
                for seed in range(40) for key, value in mismatch.draw_loop_offsets(seed, CELLS).items()]
    assert np.std(standard) == pytest.approx(1.0, abs=0.1)


def test_the_calibration_draws_did_not_move():
    generator = np.random.default_rng(11)
    cells = calibration.cell_offsets(generator, CELLS, calibration.MISMATCH_CELLS)
    drawn = calibration.draw_offsets(11, CELLS)
    assert {key: value for key, value in drawn.items() if key[0] != "bench"} == cells


# One operating point of the output cell

def test_the_lsb_loop_holds_its_tail_at_the_msb_tail(tmp_path):
    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    levels = mismatch.loop_levels(setup, tmp_path / "nominal", 32)
    # inside the trim's range, whatever code the trim's steps put weight one at
    assert 0.75 < mismatch.lsb_weight(levels["v_pp"], levels["v_pm"]) < 1.25
    for state in mismatch.LOOP_STATES:
        assert levels[f"mtail_{state}_v"] == pytest.approx(0.189 * setup.vdd, abs=0.003)
        assert levels[f"ltail_{state}_v"] == pytest.approx(levels[f"mtail_{state}_v"], abs=0.001)
