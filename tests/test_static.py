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


# Steering of the output pairs

def state_log(code, symbol, currents, name="ffe"):
    """One held state's lines in an operating points' log, with a drain current a device."""
    lines = [f"level {name} {code} symbol {symbol} after {symbol}", "v(padp)-v(padn) = 1.8e-01",
             "v(padp)+v(padn) = 1.05e+00"]
    lines += [f"@n.xtx.{device}[ids] = {value:e}" for device, value in currents.items()]
    return "\n".join(lines + ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]) + "\n"


def pair_currents(cg_off, tap_on, lsb_tap_on):
    """Drain currents of a steady state of 7.5 mA, the tap taking tap_on of it, the CG pairs
    leaving cg_off of theirs on the off side, and the LSB tap lsb_tap_on of the tap's."""
    main, tap = 7.5e-3 - tap_on, tap_on
    lsb_tap, msb_tap = tap * lsb_tap_on, tap * (1 - lsb_tap_on)
    return {"xcscg.ncgp": 2 / 3 * main * cg_off, "xcscg.ncgn": 2 / 3 * main * (1 - cg_off),
            "xcscg.nlcgp": main / 3 * (1 - cg_off), "xcscg.nlcgn": main / 3 * cg_off,
            "xleg.npost1": msb_tap * 0.999, "xleg.npost2": msb_tap * 0.001,
            "xlegl.npost1": lsb_tap * 0.001, "xlegl.npost2": lsb_tap * 0.999}


def test_tap_pairs_count_from_the_codes():
    assert static.carrying_pairs("nrz", 0) == ["msb_cg", "lsb_cg"]
    assert static.carrying_pairs("nrz", 5) == ["msb_cg", "lsb_cg", "msb_tap"]
    assert static.carrying_pairs("pam4", 0) == ["msb_cg", "lsb_cg"]
    assert static.carrying_pairs("pam4", 3) == ["msb_cg", "lsb_cg", "msb_tap", "lsb_tap"]


def test_currents_read_by_state_and_code():
    text = state_log(0, 2, pair_currents(0.005, 0.0, 0.0)) + state_log(5, 0, pair_currents(0.03, 1.35e-3, 0.0))
    found = static.read_currents(text + state_log(15, 3, pair_currents(0.002, 1.35e-3, 1 / 3), "trim"))
    assert sorted(found) == [(0, 2, 2), (5, 0, 0), (15, 3, 3)]
    assert found[(5, 0, 0)]["xleg.npost1"] == pytest.approx(1.35e-3 * 0.999)
    assert static.steady_currents(found, 0, [(2, 2)], "the run")[(2, 2)] == found[(0, 2, 2)]
    with pytest.raises(ValueError, match=r"no drain current of xcscg.ncgp, .* state 0\|0"):
        static.steady_currents(found, 0, [(0, 0)], "the run")
    partial = {device: value for device, value in pair_currents(0.005, 0.0, 0.0).items() if device != "xleg.npost2"}
    with pytest.raises(ValueError, match="xleg.npost2"):
        static.steady_currents(static.read_currents(state_log(0, 2, partial)), 0, [(2, 2)], "the run")
    broken = dict(pair_currents(0.005, 0.0, 0.0), **{"xcscg.ncgp": float("nan")})
    with pytest.raises(ValueError, match="not a number"):
        static.steady_currents(static.read_currents(state_log(0, 2, broken)), 0, [(2, 2)], "the run")


def test_steering_figures_known_answer():
    # A pair that leaves off of its current on the off side switches 1 - 2 off of it
    held = {("nrz", 0, (2, 2)): pair_currents(0.005, 0.0, 0.0), ("nrz", 0, (0, 0)): pair_currents(0.006, 0.0, 0.0),
            ("pam4", 5, (3, 3)): pair_currents(0.002, 1.35e-3, 1 / 3),
            ("pam4", 5, (0, 0)): pair_currents(0.002, 1.35e-3, 1 / 3)}
    # the idle tap pairs carry no current at all here, which must not stop the count
    for state in ((2, 2), (0, 0)):
        held[("nrz", 0, state)].update({device: 0.0 for device in ("xleg.npost1", "xleg.npost2",
                                                                    "xlegl.npost1", "xlegl.npost2")})
    figures = static.steering_figures(held)
    assert figures["switched_fraction_nrz_code0_msb_cg"] == pytest.approx(0.988)
    assert figures["switched_fraction_pam4_code5_lsb_cg"] == pytest.approx(0.996)
    assert figures["switched_fraction_pam4_code5_msb_tap"] == pytest.approx(0.998)
    assert figures["switched_fraction_pam4_code5_lsb_tap"] == pytest.approx(0.998)
    assert "switched_fraction_nrz_code0_msb_tap" not in figures
    assert "switched_fraction_pam4_code5_lsb_tap" in figures
    assert figures["switched_fraction_min"] == pytest.approx(0.988)
    assert figures["pad_current_pam4_code5_symbol3_ma"] == pytest.approx(7.5)
    assert figures["pad_current_min_ma"] == pytest.approx(7.5)
    assert figures["pad_current_max_ma"] == pytest.approx(7.5)


def test_pad_current_extremes_and_a_dead_pair():
    low = {device: value * 0.97 for device, value in pair_currents(0.005, 0.0, 0.0).items()}
    high = {device: value * 1.02 for device, value in pair_currents(0.005, 1.35e-3, 0.0).items()}
    figures = static.steering_figures({("nrz", 0, (2, 2)): low, ("nrz", 5, (2, 2)): high})
    assert figures["pad_current_min_ma"] == pytest.approx(7.275)
    assert figures["pad_current_max_ma"] == pytest.approx(7.65)
    dead = dict(high, **{"xleg.npost1": 0.0, "xleg.npost2": 0.0})
    with pytest.raises(ValueError, match="carries no current"):
        static.steering_figures({("nrz", 5, (2, 2)): dead})
