import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("static_bench", ROOT / "benches" / "static.py")
static = importlib.util.module_from_spec(spec)
spec.loader.exec_module(static)


def held(amplitude, tap):
    """NRZ states of a driver whose main bit gives amplitude and whose tap subtracts tap."""
    return {(2, 0): (amplitude + tap, 0.9), (2, 2): (amplitude - tap, 0.9),
            (0, 2): (-amplitude - tap, 0.9), (0, 0): (-amplitude + tap, 0.9)}


def test_deemphasis_known_answer():
    assert static.deemphasis_db(held(0.1, 0.0)) == pytest.approx(0.0)
    assert static.deemphasis_db(held(0.15, 0.05)) == pytest.approx(20 * math.log10(2))


def test_a_tap_of_the_wrong_sign_rises_for_one_code_only():
    right = static.nrz_figures({code: held(0.15, 0.005 * code) for code in range(8)})
    assert right["deemph_rising_codes"] == 8
    assert right["deemph_code7_db"] == pytest.approx(20 * math.log10(0.185 / 0.115))
    wrong = static.nrz_figures({code: held(0.15, -0.005 * code) for code in range(8)})
    assert wrong["deemph_rising_codes"] == 1


def test_crossed_code_bits_stop_the_count_at_the_second_code():
    units = [0, 2, 1, 3, 4, 6, 5, 7]
    figures = static.nrz_figures({code: held(0.15, 0.005 * units[code]) for code in range(8)})
    assert figures["deemph_rising_codes"] == 2


def test_levels_that_do_not_follow_the_bit_or_a_missing_code_fail():
    with pytest.raises(ValueError, match="do not follow the bit"):
        static.deemphasis_db(held(-0.1, 0.0))
    with pytest.raises(ValueError, match="FFE codes"):
        static.nrz_figures({code: held(0.15, 0.0) for code in range(7)})


def test_pam4_levels_in_order_and_out_of_order():
    ordered = {(symbol, symbol): (level, 0.9) for symbol, level in enumerate((-0.09, -0.03, 0.03, 0.09))}
    figures = static.pam4_figures(ordered, 12)
    assert figures["pam4_rising_levels"] == 3
    assert figures["pam4_static_rlm"] == pytest.approx(1.0)
    swapped = {(symbol, symbol): (level, 0.9) for symbol, level in enumerate((-0.03, -0.09, 0.09, 0.03))}
    figures = static.pam4_figures(swapped, 12)
    assert figures["pam4_rising_levels"] == 1
    assert "pam4_static_rlm" not in figures
