import math

import numpy as np
import pytest

from larix.measure import (align, compare_bits, deemphasis_db, energy_pj_per_bit, eye,
                           plot_eye, recover_bits, return_loss_db, rise_time_20_80,
                           sampling_center, step_overshoot_pct)
from larix import measure
from larix.prbs import prbs7

UI = 62.5e-12
STEP = UI / 200


def nrz(bits, rise, rising_delay=0.0, post=0.0, amplitude=0.2):
    """NRZ of +-amplitude with linear edges of rise UI, plus post times the previous bit.

    Bit k spans k to k + 1 UI. Falling edges are centred on the UI boundary and rising
    edges rising_delay UI after it. Edge corners fall on the time grid, so linear
    interpolation of the waveform is exact.
    """
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    time = np.arange(int(round(len(bits) * UI / STEP)) + 1) * STEP

    def line(shift):
        value = np.full(time.size, levels[0])
        for k in range(1, len(levels)):
            change = levels[k] - levels[k - 1]
            if change:
                centre = (k + shift + (rising_delay if change > 0 else 0.0)) * UI
                value += change * np.clip((time - centre) / (rise * UI) + 0.5, 0.0, 1.0)
        return value

    return time, amplitude * (line(0.0) + post * line(1.0))


BITS = prbs7(140)
SKIP = 4


def isi_case():
    """Rise 0.4 UI, rising edges 0.1 UI late, post-cursor 0.2: a known eye.

    The main edge moves 1 V/UI and the post-cursor edge 0.2 V/UI. The latest left
    crossing of a one is pattern 001 at 0.1 + 0.04 = 0.14 UI past the boundary. The
    earliest right crossing is pattern 010, where -x + 0.2 (x - 0.1) = 0 at x = -0.025 UI.
    Zeros open at 0.04 UI and close at 0.125 UI, so the ones bind on both sides and the
    eye spans -0.36 to +0.475 UI from the UI centre, 0.835 UI wide. Every trace is flat
    from -0.2 to +0.3 UI, where the height is 2 * 0.2 V * (1 - 0.2) = 0.32 V.
    """
    time, v = nrz(BITS, rise=0.4, rising_delay=0.1, post=0.2)
    return time, v, (SKIP + 0.5) * UI, BITS[SKIP:-SKIP]


# Bits

def test_recover_bits_and_polarity():
    time, v, first, bits = isi_case()
    assert np.array_equal(recover_bits(time, v, UI, first, bits.size), bits)
    assert np.array_equal(recover_bits(time, -v, UI, first, bits.size), 1 - bits)


@pytest.mark.parametrize("call", [
    lambda t, v: recover_bits(t, v, UI, t[-1] - UI, 3),
    lambda t, v: recover_bits(t, v, UI, -UI, 3),
    lambda t, v: recover_bits(t, v, 0.0, UI / 2, 3),
    lambda t, v: recover_bits(t, v, UI, UI / 2, 0),
    lambda t, v: recover_bits(t[:-1], v, UI, UI / 2, 3),
    lambda t, v: recover_bits(t, np.where(t > 5 * UI, np.nan, v), UI, UI / 2, 3),
])
def test_recover_bits_rejects_bad_input(call):
    time, v, _, _ = isi_case()
    with pytest.raises(ValueError):
        call(time, v)


@pytest.mark.parametrize("start, expected", [(0.05, 0.55), (0.55, 0.55), (0.6, 1.55)])
def test_sampling_center_wraps_around_the_boundary(start, expected):
    # Falling edges cross on the boundary and rising ones 0.1 UI later, so the mean
    # crossing is 0.05 UI past the boundary and the centre 0.55 UI past it.
    time, v = nrz(prbs7(140), rise=1.0, rising_delay=0.1)
    first = sampling_center(time, v, UI, (5 + start) * UI, (5 + start + 127) * UI)
    assert (first / UI - 5) == pytest.approx(expected, abs=0.003)


def test_sampling_center_rejects_a_closed_eye():
    time = np.arange(0, 140 * UI, STEP)
    tone = np.sin(2 * np.pi * 0.37 * time / UI)
    with pytest.raises(ValueError, match="spread"):
        sampling_center(time, tone, UI, 5 * UI, 130 * UI)
    with pytest.raises(ValueError, match="crossings"):
        sampling_center(time, tone + 2, UI, 5 * UI, 130 * UI)


def test_compare_bits():
    sent = prbs7(127)
    received = sent.copy()
    received[[3, 50, 126]] ^= 1
    assert compare_bits(sent, received) == (3, 127)
    assert compare_bits(sent, 1 - sent) == (127, 127)


@pytest.mark.parametrize("sent, received", [
    (np.ones(5), np.ones(4)),
    ([], []),
    ([0, 1, 2], [0, 1, 1]),
    ([0, 1, np.nan], [0, 1, 1]),
])
def test_compare_bits_rejects_bad_input(sent, received):
    with pytest.raises(ValueError):
        compare_bits(sent, received)


def delayed(stream, latency):
    lead = np.resize(np.array([1, 0, 0, 1, 1, 1, 0], dtype=np.uint8), latency)
    return np.concatenate((lead, stream))


@pytest.mark.parametrize("latency", [0, 37, 125])
def test_align_finds_latency_at_either_end(latency):
    sent = prbs7(127)
    received = delayed(prbs7(127 + 130), latency)
    result = align(sent, received, max_latency=126)
    assert result == (latency, 0)


def test_align_counts_errors_and_never_matches_inverted():
    sent = prbs7(127)
    received = delayed(prbs7(300), 37)
    received[[40, 90, 150]] ^= 1
    assert align(sent, received, 100) == (37, 3)

    inverted = align(sent, 1 - delayed(prbs7(300), 37), 100)
    assert inverted.errors > 0.4 * sent.size


def test_align_reports_the_first_of_tied_latencies():
    sent = prbs7(127)
    assert align(sent, np.zeros(300, dtype=np.uint8), 100) == (0, 64)


@pytest.mark.parametrize("max_latency", [127, 128, 200])
def test_align_refuses_prbs7_period(max_latency):
    with pytest.raises(ValueError, match="period 127"):
        align(prbs7(127), prbs7(600), max_latency)


def test_align_refuses_repeating_patterns():
    with pytest.raises(ValueError, match="repeat"):
        align(np.tile([1, 1, 0, 0], 40), np.tile([1, 1, 0, 0], 60), 10)
    pattern = np.array([1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0])
    with pytest.raises(ValueError, match="without error"):
        align(pattern, np.tile(pattern, 4), 30)
    with pytest.raises(ValueError, match="too few"):
        align(prbs7(127), prbs7(135), 10)


# Eye

def test_eye_of_known_isi():
    time, v, first, bits = isi_case()
    result = eye(time, v, UI, first, bits)
    assert result.height == pytest.approx(0.32, abs=1e-6)
    assert result.width == pytest.approx(0.835, abs=1e-3)
    assert result.left == pytest.approx(-0.36, abs=1e-3)
    assert result.right == pytest.approx(0.475, abs=1e-3)
    assert result.best_phase == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("offset", [-0.4, 0.3])
def test_eye_from_an_offset_centre(offset):
    # Any centre inside the open eye gives the same eye, its phases moved by the offset
    time, v, first, bits = isi_case()
    result = eye(time, v, UI, first + offset * UI, bits)
    assert result.height == pytest.approx(0.32, abs=1e-6)
    assert result.width == pytest.approx(0.835, abs=1e-3)
    assert result.left == pytest.approx(-0.36 - offset, abs=1e-3)
    assert result.best_phase == pytest.approx(0.05 - offset, abs=1e-3)


def test_eye_mirrored_in_time():
    time, v, first, bits = isi_case()
    mirrored = time[-1] - time[::-1]
    last = time[-1] - (first + (bits.size - 1) * UI)
    result = eye(mirrored, v[::-1], UI, last, bits[::-1])
    assert result.width == pytest.approx(0.835, abs=1e-3)
    assert result.left == pytest.approx(-0.475, abs=1e-3)
    assert result.right == pytest.approx(0.36, abs=1e-3)
    assert result.best_phase == pytest.approx(-0.05, abs=1e-3)


@pytest.mark.parametrize("delay", [-0.1, 0.1])
def test_eye_best_phase_either_side(delay):
    # Edges of a full UI make every one a triangle peaking at the delay, 2 * 0.2 V high
    time, v = nrz(BITS, rise=1.0)
    shift = int(round(delay * UI / STEP))
    v = np.roll(v, shift)
    result = eye(time, v, UI, (SKIP + 0.5) * UI, BITS[SKIP:-SKIP])
    assert result.height == pytest.approx(0.4, abs=1e-6)
    assert result.best_phase == pytest.approx(delay, abs=1e-6)
    assert result.width == pytest.approx(1.0, abs=1e-3)
    assert result.left == pytest.approx(delay - 0.5, abs=1e-3)


@pytest.mark.parametrize("mirror", [False, True])
def test_eye_takes_the_widest_run(mirror):
    # A 0.4 V notch 0.02 UI wide at -0.1 UI in one "one" splits the eye in two. On a
    # level L the notch reaches 0 V at 0.02 * (1 - L / 0.4) UI from its centre.
    time, v, first, bits = isi_case()
    index = SKIP + 20 + int(np.argmax(BITS[SKIP + 20:]))
    level = 0.2 + 0.04 * (2 * int(BITS[index - 1]) - 1)
    centre = (index + 0.5 - 0.1) * UI
    v = v - 0.4 * np.clip(1 - np.abs(time - centre) / (0.02 * UI), 0, None)
    edge = -0.1 + 0.02 * (1 - level / 0.4)
    width = 0.475 - edge
    if mirror:
        time = time[-1] - time[::-1]
        first = time[-1] - (first + (bits.size - 1) * UI)
        v, bits, edge = v[::-1], bits[::-1], -edge
    result = eye(time, v, UI, first, bits)
    assert result.width == pytest.approx(width, abs=1e-3)
    if mirror:
        assert result.left == pytest.approx(-0.475, abs=1e-3)
        assert result.right == pytest.approx(edge, abs=1e-3)
    else:
        assert result.left == pytest.approx(edge, abs=1e-3)
        assert result.right == pytest.approx(0.475, abs=1e-3)


def test_eye_with_swapped_bits_is_closed():
    time, v, first, bits = isi_case()
    result = eye(time, v, UI, first, 1 - bits)
    assert result.height < -0.3
    assert result.width == 0


def test_eye_width_at_a_raised_threshold():
    # At +0.1 V the ones bind on both sides. Pattern 001 reaches 0.1 V where
    # (x - 0.1) - 0.04 = 0.1, so x = 0.24 UI past the boundary. Pattern 010 falls through
    # 0.1 V before its post-cursor moves, where -x - 0.04 = 0.1, so x = -0.14 UI.
    time, v, first, bits = isi_case()
    result = eye(time, v, UI, first, bits, threshold=0.1)
    assert result.left == pytest.approx(-0.26, abs=1e-3)
    assert result.right == pytest.approx(0.36, abs=1e-3)
    assert result.width == pytest.approx(0.62, abs=1e-3)
    assert result.height == pytest.approx(0.32, abs=1e-6)


def test_eye_with_an_offset_waveform():
    # +50 mV on every level is the threshold at -50 mV. In volts the main edge moves
    # 1 V/UI and the post-cursor edge 0.2 V/UI. Ones: 001 rises through -50 mV at
    # x = 0.09 UI and 010 falls through it where -0.8x - 0.02 = -0.05, x = 0.0375 UI.
    # Zeros cross at 0.09 and 0.0625 UI, so the ones bind on both sides.
    time, v, first, bits = isi_case()
    result = eye(time, v + 0.05, UI, first, bits)
    assert result.height == pytest.approx(0.32, abs=1e-6)
    assert result.left == pytest.approx(-0.41, abs=1e-3)
    assert result.right == pytest.approx(0.5375, abs=1e-3)
    assert result.width == pytest.approx(0.9475, abs=1e-3)


def test_eye_rejects_bad_input():
    time, v, first, bits = isi_case()
    with pytest.raises(ValueError, match="edge of its window"):
        eye(time, v, UI, first + 0.7 * UI, bits)
    with pytest.raises(ValueError, match="edge of its window"):
        eye(time, v, UI, first + 0.45 * UI, bits, span=1.5)
    with pytest.raises(ValueError, match="outside"):
        eye(time, v, UI, first - 4 * UI, bits)
    with pytest.raises(ValueError, match="only ones"):
        eye(time, v, UI, first, np.ones(bits.size))
    with pytest.raises(ValueError):
        eye(time, v, UI, first, np.append(bits[:-1], 2))
    with pytest.raises(ValueError):
        eye(time, v * np.nan, UI, first, bits)
    with pytest.raises(ValueError):
        eye(time, v, UI, first, bits, span=3.0)


# Energy

def test_energy_by_block():
    time = np.linspace(0, 20e-9, 20001)
    square = np.where(np.floor(time / 1e-9) % 2 == 0, 2e-3, -2e-3)
    currents = {
        "driver": np.full(time.size, -10e-3),
        "mux": -5e-3 + square,
        "clock": np.where(time < 2e-9, -1.0, -2e-3),
    }
    volts = {"driver": 0.7, "mux": 0.7, "clock": np.full(time.size, 0.7)}
    result = energy_pj_per_bit(time, currents, volts, 2e-9, 18e-9, 16e9)
    assert result["driver"] == pytest.approx(7e-3 / 16e9 * 1e12, rel=1e-6)
    assert result["mux"] == pytest.approx(3.5e-3 / 16e9 * 1e12, rel=1e-3)
    assert result["clock"] == pytest.approx(1.4e-3 / 16e9 * 1e12, rel=1e-3)
    assert result["total"] == pytest.approx(0.4375 + 0.21875 + 0.0875, rel=1e-3)
    assert list(result) == ["driver", "mux", "clock", "total"]


def test_energy_rejects_wrong_sign_and_bad_input():
    time = np.linspace(0, 10e-9, 1001)
    draw = np.full(time.size, -1e-3)
    with pytest.raises(ValueError, match="negative ngspice current"):
        energy_pj_per_bit(time, {"a": draw, "b": -draw}, {"a": 0.7, "b": 0.7}, 0, 10e-9, 16e9)
    with pytest.raises(ValueError, match="blocks differ"):
        energy_pj_per_bit(time, {"a": draw}, {"b": 0.7}, 0, 10e-9, 16e9)
    with pytest.raises(ValueError, match="outside"):
        energy_pj_per_bit(time, {"a": draw}, {"a": 0.7}, 0, 11e-9, 16e9)
    with pytest.raises(ValueError, match="empty"):
        energy_pj_per_bit(time, {"a": draw}, {"a": 0.7}, 5e-9, 5e-9, 16e9)
    with pytest.raises(ValueError, match="NaN"):
        energy_pj_per_bit(time, {"a": draw * np.nan}, {"a": 0.7}, 0, 10e-9, 16e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time, {}, {}, 0, 10e-9, 16e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time, {"a": draw}, {"a": 0.7}, 0, 10e-9, 0)


# Step

def first_order(tau, low=0.3, high=0.8):
    time = np.arange(0, 400e-12, 0.05e-12)
    start = 100e-12
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return time, low + (high - low) * rise


def second_order(zeta, low=0.0, high=0.5):
    time = np.arange(0, 1000e-12, 0.05e-12)
    omega = 2 * np.pi * 20e9
    damped = omega * math.sqrt(1 - zeta ** 2)
    t = np.clip(time - 100e-12, 0, None)
    rise = 1 - np.exp(-zeta * omega * t) / math.sqrt(1 - zeta ** 2) * \
        np.sin(damped * t + math.acos(zeta))
    return time, low + (high - low) * rise


WINDOWS = dict(initial_window=(0, 90e-12), final_window=(300e-12, 399e-12))


@pytest.mark.parametrize("sign", [1, -1])
def test_rise_time_of_first_order_step(sign):
    time, v = first_order(10e-12)
    picoseconds = rise_time_20_80(time, sign * v, **WINDOWS) / 1e-12
    assert picoseconds == pytest.approx(10 * math.log(4), rel=1e-3)
    assert step_overshoot_pct(time, sign * v, **WINDOWS) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("zeta, expected", [(0.5, 16.303), (0.7, 4.599)])
@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_second_order_step(zeta, expected, sign):
    # exp(-pi zeta / sqrt(1 - zeta^2)) in percent
    time, v = second_order(zeta)
    windows = dict(initial_window=(0, 90e-12), final_window=(800e-12, 999e-12))
    assert step_overshoot_pct(time, sign * v, **windows) == pytest.approx(expected, abs=0.02)


def test_default_windows():
    time, v = first_order(10e-12)
    assert rise_time_20_80(time, v) / 1e-12 == pytest.approx(10 * math.log(4), rel=1e-3)


def test_step_rejects_bad_input():
    time, v = first_order(10e-12)
    with pytest.raises(ValueError, match="no step"):
        step_overshoot_pct(time, np.full(time.size, 0.4), **WINDOWS)
    with pytest.raises(ValueError, match="not settled"):
        rise_time_20_80(time, v, initial_window=(0, 90e-12), final_window=(100e-12, 399e-12))
    with pytest.raises(ValueError, match="end before"):
        rise_time_20_80(time, v, initial_window=(0, 350e-12), final_window=(300e-12, 399e-12))
    with pytest.raises(ValueError):
        rise_time_20_80(time, np.where(time > 200e-12, np.nan, v), **WINDOWS)
    with pytest.raises(ValueError):
        rise_time_20_80(time[::-1], v, **WINDOWS)


# Return loss and FFE

FREQ = np.linspace(1e9, 10e9, 91)


def test_return_loss_of_resistor():
    result = return_loss_db(FREQ, np.full(FREQ.size, 75.0 + 0j))
    assert result.db == pytest.approx(20 * math.log10(7), abs=1e-9)
    assert return_loss_db(FREQ, np.full(FREQ.size, 50.0 + 0j), z0=50).db == math.inf


def test_return_loss_worst_at_top_of_band():
    # 100 ohm with 200 fF across: |gamma| = wRC / sqrt(4 + (wRC)^2), 6.95 dB at 8 GHz
    z = 100 / (1 + 2j * np.pi * FREQ * 100 * 200e-15)
    result = return_loss_db(FREQ, z)
    assert result.freq == pytest.approx(8e9)
    assert result.db == pytest.approx(6.952, abs=0.005)


def test_return_loss_worst_at_bottom_of_band():
    # 100 ohm with 1 pF in series: |gamma| = 1 / sqrt(1 + (200 w C)^2), 4.11 dB at 1 GHz
    z = 100 + 1 / (2j * np.pi * FREQ * 1e-12)
    result = return_loss_db(FREQ, z)
    assert result.freq == pytest.approx(1e9)
    assert result.db == pytest.approx(4.114, abs=0.005)


@pytest.mark.parametrize("freq, z", [
    (FREQ[:50], np.full(50, 100.0 + 0j)),
    (FREQ, np.full(FREQ.size - 1, 100.0 + 0j)),
    (FREQ[::-1], np.full(FREQ.size, 80.0 + 0j)),
    (FREQ, np.where(FREQ > 5e9, np.nan, 80.0) + 0j),
])
def test_return_loss_rejects_bad_input(freq, z):
    with pytest.raises(ValueError):
        return_loss_db(freq, z)


def test_deemphasis():
    assert deemphasis_db(0.45, 0.225) == pytest.approx(6.0206, abs=1e-4)
    assert deemphasis_db(0.225, 0.45) == pytest.approx(-6.0206, abs=1e-4)
    assert deemphasis_db(-0.45, -0.3) == pytest.approx(3.5218, abs=1e-4)
    for levels in [(0.45, 0.0), (0.45, -0.2), (math.nan, 0.2), ("a", 0.2)]:
        with pytest.raises(ValueError):
            deemphasis_db(*levels)


# Plot

def test_plot_eye(tmp_path):
    time, v, first, bits = isi_case()
    result = eye(time, v, UI, first, bits)
    path = plot_eye(time, v, UI, first, tmp_path / "eye.png", "isi case, tt", result=result)
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 600
    assert int.from_bytes(header[20:24], "big") == 400
    with pytest.raises(ValueError, match="title"):
        plot_eye(time, v, UI, first, tmp_path / "untitled.png", "")
    with pytest.raises(ValueError):
        plot_eye(time, v, UI, time[-1], tmp_path / "late.png", "late")


# FFE step ratios

def test_step_ratios_known_steps():
    result = measure.step_ratios([0.0, 1.0, 2.0, 4.0, 5.0])
    assert result.mean_step == pytest.approx(1.25)
    assert result.largest == pytest.approx(2.0 / 1.25)
    assert result.smallest == pytest.approx(1.0 / 1.25)


def test_step_ratios_take_the_extremes_in_either_order():
    rising = measure.step_ratios([0.0, 0.5, 2.0, 3.0])
    falling = measure.step_ratios([0.0, 1.5, 2.0, 3.0])
    assert rising.largest == pytest.approx(falling.largest) == pytest.approx(1.5)
    assert rising.smallest == pytest.approx(falling.smallest) == pytest.approx(0.5)


def test_step_ratios_of_the_ideal_ffe_codes():
    # With a constant total, code k gives 20 log10(28 / (28 - 2k)) dB
    values = [20 * np.log10(28 / (28 - 2 * code)) for code in range(8)]
    result = measure.step_ratios(values)
    assert result.smallest == pytest.approx(0.6438 / 0.8600, abs=2e-3)
    assert result.largest == pytest.approx(1.1598 / 0.8600, abs=2e-3)


@pytest.mark.parametrize("values", [[], [1.0, 2.0], [0.0, float("nan"), 2.0], [3.0, 2.0, 1.0], ["a", 1, 2]])
def test_step_ratios_refuse_bad_input(values):
    with pytest.raises((ValueError, TypeError)):
        measure.step_ratios(values)


# Outer-level compression

def test_outer_compression_straight_line_is_zero():
    result = measure.outer_compression([-0.3, -0.1, 0.1, 0.3])
    assert result.worst_pct == pytest.approx(0.0, abs=1e-12)


def test_outer_compression_known_answer():
    # inner spacing 0.2, outer spacings 0.15 (25 % compressed) and 0.19 (5 %)
    result = measure.outer_compression([-0.25, -0.1, 0.1, 0.29])
    assert result.low_pct == pytest.approx(25.0)
    assert result.high_pct == pytest.approx(5.0)
    assert result.worst_pct == pytest.approx(25.0)


def test_outer_compression_worst_in_either_order():
    one = measure.outer_compression([-0.25, -0.1, 0.1, 0.29])
    other = measure.outer_compression([-0.29, -0.1, 0.1, 0.25])
    assert one.worst_pct == pytest.approx(other.worst_pct) == pytest.approx(25.0)


def test_outer_compression_keeps_the_sign_of_an_expansion():
    result = measure.outer_compression([-0.32, -0.1, 0.1, 0.3])
    assert result.worst_pct == pytest.approx(-10.0)


@pytest.mark.parametrize("levels", [[0.1, 0.2, 0.3], [0.0, 0.1, 0.1, 0.3], [0.0, 0.1, float("inf"), 0.3]])
def test_outer_compression_refuses_bad_input(levels):
    with pytest.raises(ValueError):
        measure.outer_compression(levels)


# Switched fraction

@pytest.mark.parametrize("current_p, current_n, expected", [
    (4.975e-3, 0.025e-3, 0.99), (0.025e-3, 4.975e-3, 0.99),
    (3.75e-3, 1.25e-3, 0.5), (1.25e-3, 3.75e-3, 0.5),
    (5e-3, 0.0, 1.0), (2.5e-3, 2.5e-3, 0.0),
])
def test_switched_fraction_known_answer_either_side(current_p, current_n, expected):
    assert measure.switched_fraction(current_p, current_n) == pytest.approx(expected)


def test_lowest_fraction_in_either_order():
    values = {"msb_cg": 0.997, "msb_tap": 0.94, "lsb_cg": 0.995}
    assert measure.lowest_fraction(values) == (pytest.approx(0.94), "msb_tap")
    assert measure.lowest_fraction(dict(reversed(values.items()))) == (pytest.approx(0.94), "msb_tap")


@pytest.mark.parametrize("current_p, current_n", [
    (None, 1e-3), (1e-3, None), (float("nan"), 1e-3), (1e-3, float("inf")), (-1e-9, 5e-3), (5e-3, -1e-9),
    (0.0, 0.0), ("a", 1e-3),
])
def test_switched_fraction_refuses_bad_input(current_p, current_n):
    with pytest.raises(ValueError):
        measure.switched_fraction(current_p, current_n)


@pytest.mark.parametrize("values", [
    {}, {"msb_cg": None}, {"msb_cg": 0.99, "lsb_cg": float("nan")}, {"msb_cg": -0.01},
    {"msb_cg": 0.99, "lsb_cg": 1.001},
])
def test_lowest_fraction_refuses_bad_input(values):
    with pytest.raises(ValueError):
        measure.lowest_fraction(values)
