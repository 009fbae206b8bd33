import numpy as np
import pytest

from larix.measure import (bit_centres, crossings, deemphasis_of_bits, differential_impedance, lowest_drop,
                           monotonic_count, output_resistance, return_loss_db, tap_skew)

UI = 62.5e-12
STEP = UI / 100


def measured_z(y_driver, load_ohm=100.0):
    """Z at the pads of a driver with admittance y_driver and a floating load across them."""
    load = np.array([[1, -1], [-1, 1]]) / load_ohm
    return np.linalg.inv(np.asarray(y_driver) + load)


def sides(rp, rn, freq=None, cap=0.0, coupling=0.0):
    """Each pad a resistor and a capacitor to ground, coupled by a conductance between them."""
    freq = np.array([1e8]) if freq is None else freq
    omega = 2j * np.pi * freq
    y = np.zeros((freq.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / rp + omega * cap + coupling
    y[:, 1, 1] = 1 / rn + omega * cap + coupling
    y[:, 0, 1] = y[:, 1, 0] = -coupling
    return y


def edges(bits, delay=0.0, rise=0.3, post=0.0, amplitude=0.2):
    """NRZ of +-amplitude, edges of rise UI centred delay UI after each boundary, plus post times d[n-1]."""
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    time = np.arange(int(round((len(bits) + 2) * UI / STEP)) + 1) * STEP

    def line(shift):
        value = np.full(time.size, levels[0])
        for k in range(1, len(levels)):
            change = levels[k] - levels[k - 1]
            if change:
                centre = (k + shift) * UI + delay * UI
                value += change * np.clip((time - centre) / (rise * UI) + 0.5, 0.0, 1.0)
        return value

    return time, amplitude * (line(0.0) + post * line(1.0))


PATTERN = [0] * 8 + [1] * 7 + [0, 1, 1, 0, 0, 0] + [0] * 4 + [1, 0, 1] + [1] * 6 + [0] * 7


# Rout and return loss

@pytest.mark.parametrize("rp, rn", [(46.0, 54.0), (54.0, 46.0)])
def test_output_resistance_of_each_side(rp, rn):
    assert output_resistance(measured_z(sides(rp, rn))) == pytest.approx((rp, rn), rel=1e-9)


def test_output_resistance_other_side_at_ground():
    # 200 ohm between the pads inside the driver: each side then shows 50 || 200 = 40 ohm
    assert output_resistance(measured_z(sides(50.0, 50.0, coupling=1 / 200))) == pytest.approx((40.0, 40.0))


def test_output_resistance_with_another_load():
    z = measured_z(sides(48.0, 52.0), load_ohm=150.0)
    assert output_resistance(z, load_ohm=150.0) == pytest.approx((48.0, 52.0))
    assert output_resistance(z, load_ohm=100.0)[0] != pytest.approx(48.0, rel=0.05)


def test_differential_impedance_of_resistors_and_capacitors():
    freq = np.linspace(0.1e9, 8e9, 80)
    z = differential_impedance(measured_z(sides(50.0, 50.0, freq, cap=330e-15)))
    expected = 2 / (1 / 50.0 + 2j * np.pi * freq * 330e-15)
    assert z == pytest.approx(expected, rel=1e-9)
    # 330 fF on 50 ohm: |gamma| = wRC/sqrt(4 + (wRC)^2), 8.33 dB at 8 GHz
    loss = return_loss_db(freq, z)
    wrc = 2 * np.pi * 8e9 * 50.0 * 330e-15
    assert loss.db == pytest.approx(-20 * np.log10(wrc / np.sqrt(4 + wrc ** 2)), abs=1e-6)
    assert loss.db == pytest.approx(8.33, abs=0.01)
    assert loss.freq == pytest.approx(8e9)


def test_differential_impedance_of_a_floating_resistor():
    y = np.array([[[1, -1], [-1, 1]]]) / 200.0 + sides(1e9, 1e9)
    assert differential_impedance(measured_z(y))[0] == pytest.approx(200.0, rel=1e-6)


def test_differential_impedance_of_unequal_sides():
    # no coupling between the sides, so the differential impedance is their sum
    assert differential_impedance(measured_z(sides(40.0, 60.0)))[0].real == pytest.approx(100.0, rel=0.03)


@pytest.mark.parametrize("z", [
    np.zeros((1, 2, 3)),
    np.zeros((0, 2, 2)),
    np.full((1, 2, 2), np.nan),
    np.zeros((1, 2, 2)),
])
def test_injection_rejects_bad_input(z):
    with pytest.raises(ValueError):
        output_resistance(z)


def test_negative_conductance_is_no_resistance():
    with pytest.raises(ValueError):
        output_resistance(measured_z(sides(-80.0, 50.0)))


# Bit timing and de-emphasis

def test_bit_centres_follow_the_delay():
    time, v = edges(PATTERN, delay=0.37)
    centres = bit_centres(time, v, PATTERN, UI)
    assert (centres[0] - 0.87 * UI) * 1e12 == pytest.approx(0.0, abs=0.01)
    assert np.diff(centres) == pytest.approx(UI)


def test_bit_centres_reject_a_wrong_ui():
    time, v = edges(PATTERN, delay=0.37)
    with pytest.raises(ValueError):
        bit_centres(time, v, PATTERN, 2 * UI)
    with pytest.raises(ValueError):
        bit_centres(time, v, PATTERN, UI / 2)


def test_bit_centres_skip_crossings_before_the_run():
    time, v = edges([1, 0] + PATTERN, delay=0.2)
    centres = bit_centres(time, v, PATTERN, UI)
    assert (centres[0] - 2.7 * UI) * 1e12 == pytest.approx(0.0, abs=0.01)


def test_bit_centres_reject_inverted_or_periodic_runs():
    time, v = edges(PATTERN)
    with pytest.raises(ValueError):
        bit_centres(time, -v, PATTERN, UI)
    square = [0, 0, 1, 1] * 8
    time, v = edges(square + [0, 0, 1, 1] * 2)
    with pytest.raises(ValueError):
        bit_centres(time, v, square, UI)


@pytest.mark.parametrize("post, expected", [(-0.2, 20 * np.log10(1.2 / 0.8)), (-0.1, 20 * np.log10(1.1 / 0.9)),
                                            (0.0, 0.0), (0.15, 20 * np.log10(0.85 / 1.15))])
def test_deemphasis_of_a_known_tap(post, expected):
    time, v = edges(PATTERN, delay=0.25, post=post)
    result = deemphasis_of_bits(time, v, PATTERN, bit_centres(time, v, PATTERN, UI))
    assert result.db == pytest.approx(expected, abs=1e-6)
    assert result.transition_v == pytest.approx(0.4 * (1 - post))
    assert result.steady_v == pytest.approx(0.4 * (1 + post))


def test_deemphasis_cancels_an_offset():
    time, v = edges(PATTERN, post=-0.2)
    centres = bit_centres(time, v, PATTERN, UI)
    assert deemphasis_of_bits(time, v + 0.03, PATTERN, centres).db == pytest.approx(20 * np.log10(1.5), abs=1e-6)


def test_deemphasis_needs_long_runs_of_both_signs():
    bits = [0] * 8 + [1] * 3 + [0] * 3 + [1] * 3
    time, v = edges(bits)
    centres = (np.arange(len(bits)) + 0.5) * UI
    with pytest.raises(ValueError):
        deemphasis_of_bits(time, v, bits, centres)


def test_deemphasis_rejects_bad_input():
    time, v = edges(PATTERN)
    centres = (np.arange(len(PATTERN)) + 0.5) * UI
    with pytest.raises(ValueError):
        deemphasis_of_bits(time, v, PATTERN, centres[:-1])
    with pytest.raises(ValueError):
        deemphasis_of_bits(time, v, PATTERN, centres + 10 * UI)
    with pytest.raises(ValueError):
        deemphasis_of_bits(time, v, [2] * len(PATTERN), centres)


@pytest.mark.parametrize("values, expected", [
    ([0.0, 0.8, 1.6, 2.4, 3.2, 4.0, 5.0, 6.0], 8),
    ([0.0, 0.8, 0.8, 2.4], 2),
    ([0.0, -0.1, 1.0], 1),
    ([0.5, 0.2, 0.1], 1),
    ([0.0, 1.0, 2.0, 1.5, 3.0], 3),
])
def test_monotonic_count(values, expected):
    assert monotonic_count(values) == expected


@pytest.mark.parametrize("values", [[], [0.0, float("nan")], ["a"]])
def test_monotonic_count_rejects_bad_input(values):
    with pytest.raises(ValueError):
        monotonic_count(values)


# Tap skew

SKEW_BITS = [0, 0] + [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0] + [0, 0]


@pytest.mark.parametrize("skew", [4.0, -3.0, 0.0, 5.5])
def test_tap_skew_signed(skew):
    time, main = edges(SKEW_BITS, delay=0.1)
    _, tap = edges([0] + SKEW_BITS[:-1], delay=0.1 + skew * 1e-12 / UI)
    found = tap_skew(time, main, tap, UI, 0.0, time[-1])
    assert found * 1e12 == pytest.approx(skew, abs=0.01)


def ringing_tap(skew, ripple=0.0, ring_back=0.0):
    """The tap of SKEW_BITS one UI late and skew ps later still, with an odd ripple of ripple V
    about each 0 V crossing, or a dip of ring_back V back towards the old level after each
    edge has settled."""
    bits = [0] + SKEW_BITS[:-1]
    time, tap = edges(bits, delay=0.1 + skew * 1e-12 / UI)
    for k in range(1, len(bits)):
        sense = bits[k] - bits[k - 1]
        if not sense:
            continue
        centre = (k + 0.1) * UI + skew * 1e-12
        near = np.abs(time - centre) < 0.1 * UI
        tap[near] -= sense * ripple * np.sin(2 * np.pi * (time[near] - centre) / (0.2 * UI))
        after = (time > centre + 0.25 * UI) & (time < centre + 0.45 * UI)
        tap[after] -= sense * ring_back * (1 - np.cos(2 * np.pi * (time[after] - centre - 0.25 * UI) / (0.2 * UI))) / 2
    return time, tap


@pytest.mark.parametrize("skew", [4.0, -3.0, 0.0])
@pytest.mark.parametrize("ripple, ring_back", [(0.06, 0.0), (0.0, 0.22)])
def test_tap_skew_through_a_ringing_edge(skew, ripple, ring_back):
    # The ripple makes each edge cross 0 V three times, symmetric about its crossing, and the
    # ring back takes the settled tap to -0.02 V, inside the band, so neither moves the figure.
    time, main = edges(SKEW_BITS, delay=0.1)
    _, tap = ringing_tap(skew, ripple, ring_back)
    _, senses = crossings(time, tap)
    assert senses.size > 2 * np.count_nonzero(np.diff(SKEW_BITS))
    assert tap_skew(time, main, tap, UI, 0.0, time[-1]) * 1e12 == pytest.approx(skew, abs=0.02)


def test_tap_skew_times_the_edges_between_longer_runs_when_one_bit_pulses_fall_short():
    # The tap's one-bit pulses peak at a tenth of its swing, inside the band, as at the hot slow
    # crossings, and its other edges are 3 ps late.
    bits = [0] + SKEW_BITS[:-1]
    flat = [bits[k - 1] if 0 < k < len(bits) - 1 and bits[k - 1] == bits[k + 1] != bits[k] else bit
            for k, bit in enumerate(bits)]
    time, main = edges(SKEW_BITS, delay=0.1)
    _, full = edges(bits, delay=0.1 + 3e-12 / UI)
    _, without = edges(flat, delay=0.1 + 3e-12 / UI)
    tap = without + 0.55 * (full - without)
    assert tap.max() == pytest.approx(0.2) and np.count_nonzero(np.array(flat) != np.array(bits)) == 3
    assert tap_skew(time, main, tap, UI, 0.0, time[-1]) * 1e12 == pytest.approx(3.0, abs=0.02)


def test_tap_skew_needs_an_edge_between_two_longer_runs():
    bits = [0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0]
    time, main = edges(bits, delay=0.1)
    _, tap = edges([0] + bits[:-1], delay=0.1)
    with pytest.raises(ValueError, match="no edge between two runs"):
        tap_skew(time, main, tap, UI, 0.0, time[-1])


def test_tap_skew_fails_where_the_edge_rings_through_the_band():
    time, main = edges(SKEW_BITS, delay=0.1)
    _, tap = ringing_tap(0.0, ring_back=0.3)
    with pytest.raises(ValueError, match="2 tap crossings of the same sense"):
        tap_skew(time, main, tap, UI, 0.0, time[-1])


def test_tap_skew_rejects_a_garbled_tap():
    time, main = edges(SKEW_BITS, delay=0.1)
    noise = 0.2 * np.random.default_rng(5).standard_normal(time.size)
    with pytest.raises(ValueError, match="tap crossings of the same sense"):
        tap_skew(time, main, noise, UI, 0.0, time[-1])
    _, other = edges([0, 0] + [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0] + [0, 0], delay=1.1)
    with pytest.raises(ValueError, match="no tap crossing"):
        tap_skew(time, main, other, UI, 0.0, time[-1])


@pytest.mark.parametrize("skew", [2.5, -1.0, 0.0])
def test_crossing_delay_of_two_copies_of_one_stream(skew):
    from larix.measure import crossing_delay
    bits = [0, 0] + [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0] + [0, 0]
    time, first = edges(bits, delay=0.1)
    _, second = edges(bits, delay=0.1 + skew * 1e-12 / UI)
    assert crossing_delay(time, first, second, UI, 0.0, time[-1]) * 1e12 == pytest.approx(skew, abs=0.01)


def test_crossing_delay_rejects_an_inverted_or_flat_copy():
    from larix.measure import crossing_delay
    bits = [0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, first = edges(bits)
    with pytest.raises(ValueError):
        crossing_delay(time, first, -first, UI, 0.0, time[-1])
    with pytest.raises(ValueError):
        crossing_delay(time, first, np.full(time.size, 0.1), UI, 0.0, time[-1])


def test_tap_skew_rejects_an_inverted_or_missing_tap():
    bits = [0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, main = edges(bits)
    _, tap = edges([0] + bits[:-1])
    with pytest.raises(ValueError):
        tap_skew(time, main, -tap, UI, 0.0, time[-1])
    with pytest.raises(ValueError):
        tap_skew(time, main, np.full(time.size, 0.1), UI, 0.0, time[-1])
    with pytest.raises(ValueError):
        tap_skew(time, main, tap, UI, 0.0, 2 * time[-1])


# Headroom

def test_lowest_drop_takes_the_worst_pair_either_way():
    time = np.linspace(0.0, 1e-9, 11)
    high = np.full(11, 0.40)
    low = np.full(11, 0.10)
    low[4] = 0.25
    first = {"a": (high, low), "b": (high - 0.05, 0.0)}
    assert lowest_drop(first, time, 0.0, 1e-9) == (pytest.approx(0.15), "a")
    second = {"a": (high, 0.3), "b": (high, low)}
    assert lowest_drop(second, time, 0.0, 1e-9) == (pytest.approx(0.10), "a")
    assert lowest_drop({"b": (high, low), "a": (high, 0.3)}, time, 0.0, 1e-9) == (pytest.approx(0.10), "a")


def test_lowest_drop_keeps_to_its_window():
    time = np.linspace(0.0, 1e-9, 11)
    value = np.linspace(0.0, 0.5, 11)
    assert lowest_drop({"x": (value, 0.0)}, time, 0.3e-9, 1e-9)[0] == pytest.approx(0.15)


def test_lowest_drop_of_operating_points():
    pairs = {"pair": (0.42, 0.21), "tail": (0.19, 0.0), "dummy": (0.45, 0.23)}
    assert lowest_drop(pairs) == (pytest.approx(0.19), "tail")


def test_lowest_drop_rejects_bad_input():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        lowest_drop({})
    with pytest.raises(ValueError):
        lowest_drop({"x": (np.zeros(5), 0.0)}, time, 0.0, 1e-9)
    with pytest.raises(ValueError):
        lowest_drop({"x": (np.zeros(11), 0.0)}, time, 0.0, 2e-9)
    with pytest.raises(ValueError):
        lowest_drop({"x": (float("nan"), 0.0)})


# Bench pieces

def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "blocks.py"
    spec = importlib.util.spec_from_file_location("blocks", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def feedback_point(**changes):
    segment = {"g1p": 0.58, "g1n": 0.37, "g2p": 0.60, "g2n": 0.35, "shiftp": 0.62, "shiftn": 0.55}
    cells = {"sp": (0.23, 0.31), "sn": (0.13, 0.28), "sd": (0.27, 0.30)}
    node = {}
    for prefix in ("", "l"):
        node.update({prefix + name: value for name, value in segment.items()})
        node.update({f"xfb{stage}{prefix}.{name}": values[stage - 1] for name, values in cells.items()
                     for stage in (1, 2)})
    node.update(changes)
    return node


def test_feedback_headroom_takes_the_devices_of_each_code():
    blocks = load_bench()
    found = blocks.feedback_headroom({0: feedback_point(), 7: feedback_point()}, 0.70)
    # fb1: dummy 0.37 - 0.27 = 0.10 at code 0, tail n 0.13 at code 7
    assert found["fb1_vds_low_v"] == pytest.approx(0.10)
    # fb2: dummy 0.35 - 0.30 = 0.05 at code 0
    assert found["fb2_vds_low_v"] == pytest.approx(0.05)
    # fb_shift: source 0.70 - 0.62 = 0.08
    assert found["fb_shift_vds_low_v"] == pytest.approx(0.08)


def test_feedback_headroom_worst_in_either_code():
    blocks = load_bench()
    # the signal tails only count at code 7 and the dummy quad only at code 0
    low_tail = {0: feedback_point(**{"xfb1.sn": 0.02}), 7: feedback_point()}
    assert blocks.feedback_headroom(low_tail, 0.70)["fb1_vds_low_v"] == pytest.approx(0.10)
    low_tail = {0: feedback_point(), 7: feedback_point(**{"xfb1.sn": 0.02})}
    assert blocks.feedback_headroom(low_tail, 0.70)["fb1_vds_low_v"] == pytest.approx(0.02)
    low_dummy = {0: feedback_point(**{"xfb2.sd": 0.34}), 7: feedback_point()}
    assert blocks.feedback_headroom(low_dummy, 0.70)["fb2_vds_low_v"] == pytest.approx(0.01)


def test_feedback_headroom_reads_the_lsb_segment_too():
    blocks = load_bench()
    low_lsb = {0: feedback_point(), 7: feedback_point(**{"xfb1l.sp": 0.03})}
    assert blocks.feedback_headroom(low_lsb, 0.70)["fb1_vds_low_v"] == pytest.approx(0.03)
    low_shift = {0: feedback_point(lshiftn=0.66), 7: feedback_point()}
    assert blocks.feedback_headroom(low_shift, 0.70)["fb_shift_vds_low_v"] == pytest.approx(0.04)


def test_feedback_headroom_needs_every_node():
    blocks = load_bench()
    node = feedback_point()
    del node["xfb2.sd"]
    with pytest.raises(KeyError):
        blocks.feedback_headroom({0: node, 7: feedback_point()}, 0.70)



# Stack headroom

def test_stack_drops_name_each_device():
    blocks = load_bench()
    names = ["v(padp)", "v(padn)", "v(xtx.mtail)", "v(xtx.ftail)", "v(xtx.midp)", "v(xtx.midn)",
             "v(xtx.ltail)", "v(xtx.lmidp)", "v(xtx.lmidn)"]
    values = [0.60, 0.35, 0.12, 0.14, 0.45, 0.23, 0.115, 0.46, 0.228]
    data = {name: np.full(3, value) for name, value in zip(names, values)}
    data.update({probe: np.full(3, 0.11 + index * 1e-3) for index, probe in enumerate(blocks.UNIT_PROBES)})
    drops = blocks.stack_drops(data)
    worst = {group: lowest_drop(pairs)[0] for group, pairs in drops.items()}
    assert worst["pad"] == pytest.approx(0.35)
    assert worst["main_sink"] == pytest.approx(0.115)
    assert worst["unit_sink"] == pytest.approx(0.11)
    assert worst["cs"] == pytest.approx(0.23 - 0.12)
    assert worst["cg"] == pytest.approx(0.35 - 0.23)
    assert worst["tap_pair"] == pytest.approx(0.35 - 0.14)
    data["v(xtx.lmidn)"] = np.full(3, 0.20)
    worst = {group: lowest_drop(pairs)[0] for group, pairs in blocks.stack_drops(data).items()}
    assert worst["cs"] == pytest.approx(0.20 - 0.115)
    assert worst["cg"] == pytest.approx(0.35 - 0.23)


def test_stack_drops_need_every_probe():
    blocks = load_bench()
    with pytest.raises(KeyError):
        blocks.stack_drops({"v(padp)": np.zeros(3)})


# DC transfer

def test_transfer_levels_of_a_straight_line():
    blocks = load_bench()
    vin = np.linspace(-0.3, 0.3, 61)
    levels = blocks.transfer_levels(vin, 0.8 * vin, 0.24)
    assert levels == pytest.approx(0.8 * np.array([-0.24, -0.08, 0.08, 0.24]))


def test_transfer_levels_take_a_falling_sweep():
    blocks = load_bench()
    vin = np.linspace(0.3, -0.3, 61)
    levels = blocks.transfer_levels(vin, 2 * vin, 0.3)
    assert levels == pytest.approx([-0.6, -0.2, 0.2, 0.6])


def test_transfer_levels_refuse_a_short_or_folded_sweep():
    blocks = load_bench()
    vin = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ValueError):
        blocks.transfer_levels(vin, vin, 0.25)
    folded = np.concatenate([vin, vin[-2::-1]])
    with pytest.raises(ValueError):
        blocks.transfer_levels(folded, folded, 0.1)


def test_linear_range_of_a_clipped_line():
    # Slope 1 clipped at 0.1 V: with outer input A past the clip, the compression is
    # 1.5 - 0.15 / A, which reaches 5 % at A = 0.1034 V, so 0.34 of a 0.3 V drive is the
    # largest step of the 0.02 grid inside it.
    blocks = load_bench()
    vin = np.linspace(-0.4, 0.4, 4001)
    vout = np.clip(vin, -0.1, 0.1)
    found = blocks.linear_range(vin, vout, 0.3, 0.1)
    assert found["linear_input_mv"] == pytest.approx(102.0)
    assert found["linear_outer_fraction"] == pytest.approx(1.0)


def test_linear_range_fails_when_nothing_is_straight():
    blocks = load_bench()
    vin = np.linspace(-0.4, 0.4, 4001)
    vout = np.sign(vin) * np.sqrt(np.abs(vin))
    with pytest.raises(ValueError):
        blocks.linear_range(vin, vout, 0.3, float(vout[-1]))


def test_mux_amplitude_ignores_the_edges():
    blocks = load_bench()
    time = np.linspace(0.0, 8 * UI, 801)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    level = 0.25 * (2 * bits[np.minimum((time / UI).astype(int), 7)] - 1)
    assert blocks.mux_amplitude(time, 0.5 + level / 2, 0.5 - level / 2, 0.0, 8 * UI) == pytest.approx(0.25)


def test_dc_transfer_of_a_straight_chain():
    blocks = load_bench()
    vin = np.linspace(-0.4, 0.4, 801)
    found = blocks.dc_transfer(vin, 0.5 * vin, 0.3)
    assert found["transfer_level3_mv"] == pytest.approx(150.0)
    assert found["transfer_level1_mv"] == pytest.approx(-50.0)
    assert found["transfer_compression_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["linear_input_mv"] == pytest.approx(300.0)
    assert found["linear_outer_fraction"] == pytest.approx(1.0)


# PAM4 model figures

class Pam4Result:
    def __init__(self, choice):
        from larix import model
        self.choice = choice
        self.eyes = {code: model.Pam4Eye(0.02 + 0.001 * code, 0.30 - 0.01 * code, 0.0, np.zeros(3), ())
                     for code in range(8)}


def test_pam4_model_figures_of_the_committed_code():
    blocks = load_bench()
    figures = blocks.pam4_model_figures(Pam4Result(choice=3), 3)
    assert figures["pam4_model_eye_width_ui"] == pytest.approx(0.27)
    assert figures["pam4_model_eye_height_mv"] == pytest.approx(23.0)
    assert figures["pam4_model_width_code7_ui"] == pytest.approx(0.23)
    assert figures["pam4_model_height_code0_mv"] == pytest.approx(20.0)
    assert figures["pam4_model_choice"] == 3
    assert figures["pam4_model_committed_code"] == 3
    assert figures["pam4_model_choice_moved"] == 0
    moved = blocks.pam4_model_figures(Pam4Result(choice=5), 3)
    assert moved["pam4_model_choice_moved"] == 1
    assert moved["pam4_model_eye_height_mv"] == pytest.approx(23.0)


def test_pam4_model_figures_need_the_committed_code_and_finite_eyes():
    blocks = load_bench()
    result = Pam4Result(choice=3)
    del result.eyes[4]
    with pytest.raises(ValueError, match="committed PAM4 FFE code 4"):
        blocks.pam4_model_figures(result, 4)
    result.eyes[2] = result.eyes[2]._replace(height=float("nan"))
    with pytest.raises(ValueError):
        blocks.pam4_model_figures(result, 2)


def test_pam4_pulses_run_at_ss_alone():
    blocks = load_bench()
    assert blocks.PAM4_MODEL_CORNERS == ("ss",)
    assert not hasattr(blocks, "pam4_levels") and not hasattr(blocks, "pam4_skew")
