import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from larix import codes, lane

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("pam4_lane", ROOT / "benches" / "pam4_lane.py")
pam4_lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pam4_lane)


def level_log(values):
    text = ""
    for (trim, symbol), value in values.items():
        text += f"level trim {trim} symbol {symbol} after {symbol}\nv(padp)-v(padn) = {value:.6e}\nv(padp)+v(padn) = 9.5e-01\n"
    return text


def test_static_levels_are_read_by_code_and_symbol():
    values = {(5, symbol): 0.1 * symbol - 0.15 for symbol in range(4)}
    levels = pam4_lane.held_levels(pam4_lane.read_states(level_log(values), [5], pam4_lane.HELD))
    assert np.allclose(levels[5], [-0.15, -0.05, 0.05, 0.15])


def test_a_missing_static_level_fails():
    values = {(5, symbol): 0.1 * symbol for symbol in (0, 1, 3)}
    with pytest.raises(ValueError, match="symbol 2 after 2 at trim code 5"):
        pam4_lane.read_states(level_log(values), [5], pam4_lane.HELD)


def test_a_garbled_static_level_fails():
    text = level_log({(2, 0): -0.1, (2, 1): 0.0, (2, 2): 0.1}) + "level trim 2 symbol 3 after 3\nv(padp)-v(padn) = nan(x)\nv(padp)+v(padn) = 9.5e-01\n"
    with pytest.raises(ValueError):
        pam4_lane.read_states(text, [2], pam4_lane.HELD)


def test_common_mode_sums_are_read_beside_the_levels():
    found = pam4_lane.read_states(level_log({(4, symbol): 0.1 * symbol - 0.15 for symbol in range(4)}), [4],
                                  pam4_lane.HELD)
    assert np.allclose([pair[1] for pair in found[4].values()], [0.95] * 4)


def held(values):
    return {(symbol, symbol): (value, 0.95) for symbol, value in enumerate(values)}


def test_a_latch_in_the_other_state_is_seen():
    assert pam4_lane.held_states(held([-0.05, -0.023, 0.024, 0.0501]))
    # symbol 0 landed above symbol 1, as at ss code 28 before the retry
    assert not pam4_lane.held_states(held([0.017, -0.0024, 0.0032, 0.0668]))
    # far from odd
    assert not pam4_lane.held_states(held([-0.02, 0.0, 0.03, 0.05]))
    # out of order but odd, as a summer with its LSB pair swapped gives
    assert pam4_lane.held_states(held([-0.03, -0.09, 0.09, 0.03]))


def test_an_offset_that_every_state_shares_is_not_a_latch_in_the_other_state():
    # ss_low_rc: about -6.5 mV on every held level, 4.6 % of the span
    assert pam4_lane.held_states(held([-0.1004, -0.0417, 0.0288, 0.0873]))
    # the MSB tap on one state, 29 mV, on top of the same offset
    assert not pam4_lane.held_states(held([-0.1004 + 0.029, -0.0417, 0.0288, 0.0873]))


def test_every_state_has_its_complement():
    for symbol, previous in pam4_lane.STATES:
        assert (3 - symbol, 3 - previous) in pam4_lane.STATES
    assert set(pam4_lane.HELD) <= set(pam4_lane.STATES)
    assert set(pam4_lane.PATTERN_STATES) <= set(pam4_lane.STATES)


def test_the_deck_tilts_main_and_tap_latches_apart(tmp_path):
    from larix import spice

    setup = spice.Setup("tt", tmp_path, from_signoff=False)
    deck = pam4_lane.levels_deck(setup, dict(codes.defaults(), mode=1), [4], states=[(3, 1)])
    # symbol 3 is msb 1, lsb 1 on the main latches, and symbol 1 is msb 0, lsb 1 on the tap's
    assert "alter itilt_ern = -6e-05" in deck and "alter itilt_lern = -6e-05" in deck
    assert "alter itilt_e2n = 6e-05" in deck and "alter itilt_le2n = -6e-05" in deck
    assert 'echo "level trim 4 symbol 3 after 1"' in deck


def test_pattern_means_take_each_ui_after_its_previous_symbol():
    found = {(3, 1): (0.09, 0.9), (1, 3): (-0.05, 0.9), (1, 1): (-0.02, 0.9),
             (0, 2): (-0.09, 0.9), (2, 0): (0.05, 0.9), (2, 2): (0.02, 0.9)}
    assert np.allclose(pam4_lane.pattern_means(found), [0.0, 0.0])


def test_interpolated_levels_need_two_codes():
    with pytest.raises(ValueError, match="two codes"):
        pam4_lane.interpolate_levels({0: np.array([-3.0, -1.0, 1.0, 3.0])})


def test_levels_run_straight_beyond_the_codes_run():
    table = pam4_lane.interpolate_rows({6: np.array([1.0, -2.0]), 16: np.array([3.0, -4.0]),
                                        20: np.array([4.0, -4.0])})
    assert table[0] == pytest.approx([-0.2, -0.8])
    assert table[11] == pytest.approx([2.0, -3.0])
    assert table[31] == pytest.approx([6.75, -4.0])


def test_comparator_answers_follow_the_pattern_means():
    means = pam4_lane.interpolate_rows({0: np.array([-0.0075, 0.0075]), 31: np.array([0.0225, -0.0225])})
    high_a, high_b = pam4_lane.comparator_tables(means, 0.0)
    # the first pattern's mean rises with the code and the second's falls
    assert high_a[0] is False and high_a[31] is True
    assert high_b[0] is True and high_b[31] is False
    first = high_a.index(True)
    assert pam4_lane.crossing(means[0], means[31], 0, 31, 0.0) == pytest.approx(first - 0.5, abs=0.6)


def test_symbol_bits_follow_the_binary_weights():
    assert [pam4_lane.symbol_bits(symbol) for symbol in range(4)] == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_lsb_lanes_are_held_low_in_nrz():
    text = lane.lane_sources([1, 0] * 8, 0.7)
    for index in range(8, 16):
        assert f"Vlane{index} lane{index}_src 0 pwl(0.000p 0.0000)" in text


def test_lsb_lanes_must_match_the_msb_lanes():
    with pytest.raises(ValueError, match="16 MSB bits and 8 LSB bits"):
        lane.lane_sources([1, 0] * 8, 0.7, lsb_bits=[1] * 8)


def test_mode_is_one_pin_and_trim_five():
    pins = codes.top_ports().split()
    assert pins[-6:] == ["trim_b0", "trim_b1", "trim_b2", "trim_b3", "trim_b4", "mode"]
    assert dict(codes.code_nodes(dict(codes.defaults(), mode=1)))["mode"] == 1


def test_every_tail_of_the_lsb_serializer_takes_the_switched_bias():
    top = (ROOT / "tx" / "larix_driver.sp").read_text().splitlines()
    cml = ("cmos2cml", "cml_ckbuf", "cml_latch", "cml_mux2", "cml_dly")
    lsb = [line for line in top if line.startswith("X") and line.split()[-1] in cml
           and ("vdd_lsb" in line.split() or "vdd_dlyl" in line.split())]
    # two converters, the clock buffer, four latches, two muxes and the delay
    assert len(lsb) == 10
    assert all("nswing_lsb" in line.split() for line in lsb)


def states_with_means(first, second):
    """States whose two pattern means are first and second."""
    return {(3, 1): (first, 0.9), (1, 3): (first, 0.9), (1, 1): (first, 0.9),
            (0, 2): (second, 0.9), (2, 0): (second, 0.9), (2, 2): (second, 0.9)}


def test_the_crossing_is_read_off_the_training_codes():
    low, high = pam4_lane.TRAINING_CODES
    first = {low: states_with_means(-0.004, 0.004), high: states_with_means(0.006, -0.006)}
    # the first pattern's mean runs from -4 to +6 mV over the two codes
    assert pam4_lane.estimate_crossing(first, 0.0) == pytest.approx(low + 0.4 * (high - low))


def test_design_outer_level_follows_the_tap_units():
    # 7.5 mA less two 0.27 mA units a code, into 25 ohm
    assert pam4_lane.design_outer_level_v(0) == pytest.approx(0.1875)
    assert pam4_lane.design_outer_level_v(3) == pytest.approx(0.147)


def test_level_figures_of_ideal_levels():
    outer = pam4_lane.design_outer_level_v(3)
    ideal = np.array([-1, -1 / 3, 1 / 3, 1]) * outer
    levels = {5: ideal * 1.1, pam4_lane.NOMINAL_TRIM: np.array([-1, -0.3, 0.3, 1]) * outer}
    figures = pam4_lane.level_figures(levels, 5, 3)
    assert figures["outer_level_mv"] == pytest.approx(1.1 * outer * 1e3)
    assert figures["outer_level_error_pct"] == pytest.approx(10.0)
    # spacings 0.7, 0.6, 0.7 of the outer: RLM 3 * 0.6 / 2
    assert figures["untrimmed_rlm"] == pytest.approx(0.9)


def test_level_figures_leave_out_the_rlm_of_levels_out_of_order():
    outer = pam4_lane.design_outer_level_v(3)
    levels = {5: np.array([-1, -1 / 3, 1 / 3, 1]) * outer, pam4_lane.NOMINAL_TRIM: np.array([-1, 0.4, 0.3, 1]) * outer}
    assert "untrimmed_rlm" not in pam4_lane.level_figures(levels, 5, 3)


def test_tables_keep_the_odd_part_of_the_levels():
    table = np.array([[-110.0, -37.0, 34.0, 107.0], [-3.0, -1.0, 1.0, 3.0]])
    odd = pam4_lane.odd_part(table)
    assert odd[0] == pytest.approx([-108.5, -35.5, 35.5, 108.5])
    assert odd[1] == pytest.approx(table[1])
