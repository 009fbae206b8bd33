import numpy as np
import pytest

from larix.pam4 import (align_symbols, best_sampling, eyes, lanes_from_symbols, mean_levels,
                        recover, rlm, slice_symbols, symbol_errors, symbols_from_bits,
                        symbols_from_lanes, thresholds)
from larix.prbs import prbs7

UI = 62.5e-12
STEP = UI / 100
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def gray_by_hand(bits):
    return np.array([GRAY[int(a), int(b)] for a, b in zip(bits[0::2], bits[1::2])], dtype=np.uint8)


# 300 symbols of PRBS7 repeat every 127 symbols, because the bit period is odd
STREAM = gray_by_hand(prbs7(600))
EQUAL = (-0.15, -0.05, 0.05, 0.15)


def waveform(symbols, levels, post=0.0):
    """Symbol n is levels[s[n]] + post * levels[s[n - 1]] at its centre (n + 0.5) UI, and
    straight lines join the centres. The centres lie on the time grid, so interpolation
    between samples is exact."""
    main = np.asarray(levels, dtype=float)[symbols]
    value = main + post * np.concatenate(([main[0]], main[:-1]))
    centres = (np.arange(len(symbols)) + 0.5) * UI
    time = np.arange(int(round(len(symbols) * UI / STEP)) + 1) * STEP
    return time, np.interp(time, centres, value)


# Symbols and lanes

def test_gray_map():
    symbols = symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0])
    assert symbols.tolist() == [0, 1, 2, 3]
    assert symbols.dtype == np.uint8
    assert symbols_from_bits([1, 0, 0, 0, 1, 1, 0, 1]).tolist() == [3, 0, 2, 1]


def test_lanes_of_each_level():
    # Pairs 00, 01, 11, 10: msb is a and lsb is a xor b, so level = 2 msb + lsb
    msb, lsb = lanes_from_symbols([0, 1, 2, 3])
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 0, 1]
    assert symbols_from_lanes([0, 0, 1, 1], [0, 1, 0, 1]).tolist() == [0, 1, 2, 3]
    assert symbols_from_lanes([1, 1], [1, 0]).tolist() == [3, 2]


def test_round_trip_of_prbs7():
    bits = prbs7(254)
    symbols = symbols_from_bits(bits)
    assert np.array_equal(symbols, gray_by_hand(bits))
    msb, lsb = lanes_from_symbols(symbols)
    assert np.array_equal(msb, bits[0::2])
    assert np.array_equal(lsb, bits[0::2] ^ bits[1::2])
    assert np.array_equal(symbols_from_lanes(msb, lsb), symbols)

    # Pairs at even offsets of two bit periods start once at every bit of the period, where
    # 01, 11 and 10 occur 32 times each and 00 only 31 times.
    assert np.bincount(symbols).tolist() == [31, 32, 32, 32]


@pytest.mark.parametrize("call", [
    lambda: symbols_from_bits([0, 1, 1]),
    lambda: symbols_from_bits([0, 1, 2, 0]),
    lambda: symbols_from_bits([0, 1, np.nan, 0]),
    lambda: symbols_from_bits([]),
    lambda: symbols_from_bits([[0, 1], [1, 0]]),
    lambda: lanes_from_symbols([0, 4]),
    lambda: lanes_from_symbols([0, 1.5]),
    lambda: lanes_from_symbols([-1, 2]),
    lambda: symbols_from_lanes([0, 1], [1]),
    lambda: symbols_from_lanes([0, 2], [1, 1]),
])
def test_symbols_reject_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_symbol_errors():
    sent = STREAM[:127]
    received = sent.copy()
    received[[0, 60, 126]] = (sent[[0, 60, 126]] + 1) % 4
    assert symbol_errors(sent, received) == (3, 127)
    assert symbol_errors([0, 1, 2, 3], [3, 2, 1, 0]) == (4, 4)
    with pytest.raises(ValueError):
        symbol_errors([0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        symbol_errors([0, 1, 4], [0, 1, 3])


# Levels and slicing

def test_mean_levels():
    samples = [1.0, 3.0, 10.0, 20.0, 5.0, 7.0, -4.0, -2.0]
    symbols = [1, 1, 3, 3, 2, 2, 0, 0]
    assert mean_levels(samples, symbols) == pytest.approx([-3.0, 2.0, 6.0, 15.0])


@pytest.mark.parametrize("samples, symbols", [
    ([1.0, 2.0, 3.0], [0, 1, 3]),
    ([1.0, 2.0, 3.0, 4.0], [0, 1, 2]),
    ([1.0, 2.0, np.nan, 4.0], [0, 1, 2, 3]),
    ([1.0, 2.0, 3.0, 4.0], [0, 1, 2, 4]),
    ([], []),
])
def test_mean_levels_rejects_bad_input(samples, symbols):
    with pytest.raises(ValueError):
        mean_levels(samples, symbols)


def test_thresholds_midway():
    assert thresholds([-3, -1, 1, 3]) == pytest.approx([-2, 0, 2])
    assert thresholds([-3, -1.2, 1, 3.4]) == pytest.approx([-2.1, -0.1, 2.2])


def test_slicer_either_side_of_each_threshold():
    samples = [-5, -2.1001, -2.0999, -0.1001, -0.0999, 2.1999, 2.2001, 9]
    assert slice_symbols(samples, [-2.1, -0.1, 2.2]).tolist() == [0, 0, 1, 1, 2, 2, 3, 3]
    assert slice_symbols([-2.1, -0.1, 2.2], [-2.1, -0.1, 2.2]).tolist() == [0, 1, 2]


@pytest.mark.parametrize("levels", [
    [-3, -1, -1, 3],
    [3, 1, -1, -3],
    [-3, 1, -1, 3],
    [-3, -1, 1],
    [-3, -1, 1, 3, 5],
    [-3, np.nan, 1, 3],
])
def test_levels_must_rise(levels):
    with pytest.raises(ValueError):
        thresholds(levels)
    with pytest.raises(ValueError):
        rlm(levels)


@pytest.mark.parametrize("samples, limits", [
    ([0.0], [0, -1, 1]),
    ([0.0], [-1, 1]),
    ([np.nan], [-1, 0, 1]),
    ([], [-1, 0, 1]),
])
def test_slicer_rejects_bad_input(samples, limits):
    with pytest.raises(ValueError):
        slice_symbols(samples, limits)


def test_rlm():
    assert rlm([-3, -1, 1, 3]) == pytest.approx(1.0)
    assert rlm(EQUAL) == pytest.approx(1.0)

    # Spacings 2, 2.4 and 1.6 over 6, with the smallest at the top, middle or bottom
    assert rlm([-3, -1, 1.4, 3]) == pytest.approx(0.8)
    assert rlm([-3, -0.6, 1, 3]) == pytest.approx(0.8)
    assert rlm([-3, -1.4, 1, 3]) == pytest.approx(0.8)


# Sampling

def test_recover_samples_at_the_centres():
    time = np.linspace(0, 10 * UI, 1001)
    samples = recover(time, 2 * time / UI, UI, 0.25 * UI, 4)
    assert samples == pytest.approx([0.5, 2.5, 4.5, 6.5])


@pytest.mark.parametrize("call", [
    lambda t, v: recover(t, v, UI, 8.5 * UI, 3),
    lambda t, v: recover(t, v, UI, -0.1 * UI, 3),
    lambda t, v: recover(t, v, 0.0, UI, 3),
    lambda t, v: recover(t, v, UI, UI, 0),
    lambda t, v: recover(t[:-1], v, UI, UI, 3),
    lambda t, v: recover(t, np.where(t > 2 * UI, np.nan, v), UI, UI, 3),
])
def test_recover_rejects_bad_input(call):
    time = np.linspace(0, 10 * UI, 1001)
    with pytest.raises(ValueError):
        call(time, time / UI)


# Alignment

def delayed(levels, latency, count=300):
    lead = np.resize(np.array([2, 0, 3, 3, 1], dtype=np.uint8), latency)
    return np.asarray(levels)[np.concatenate((lead, STREAM[:count]))]


@pytest.mark.parametrize("latency", [0, 37, 125])
def test_align_finds_the_latency(latency):
    result = align_symbols(STREAM[:127], delayed(EQUAL, latency), max_latency=126)
    assert (result.latency, result.errors) == (latency, 0)
    assert result.levels == pytest.approx(EQUAL)


def test_align_slices_about_its_own_levels():
    # Offset and gain move every mean level, and the thresholds move with them
    levels = 0.3 + 2 * np.array([-0.15, -0.07, 0.05, 0.15])
    result = align_symbols(STREAM[:127], delayed(levels, 20), 100)
    assert (result.latency, result.errors) == (20, 0)
    assert result.levels == pytest.approx([0.0, 0.16, 0.4, 0.6])


def test_align_counts_a_flipped_symbol():
    sent = STREAM[:127]
    samples = delayed(EQUAL, 37)
    flipped = 37 + int(np.flatnonzero(sent == 3)[5])
    samples[flipped] = EQUAL[0]
    result = align_symbols(sent, samples, 100)
    assert (result.latency, result.errors) == (37, 1)

    # 31 of the 32 threes stay at 150 mV and one reads -150 mV
    assert result.levels == pytest.approx([-0.15, -0.05, 0.05, 0.140625])


def test_align_counts_every_symbol_when_levels_do_not_rise():
    sent = STREAM[:127]
    inverted = align_symbols(sent, -delayed(EQUAL, 0), 1)
    assert (inverted.latency, inverted.errors) == (0, 127)
    swapped = align_symbols(sent, delayed((-0.15, 0.05, -0.05, 0.15), 0), 1)
    assert (swapped.latency, swapped.errors) == (0, 127)

    # A flat waveform ties every latency, and the first is reported
    flat = align_symbols(sent, np.full(300, 0.2), 100)
    assert (flat.latency, flat.errors) == (0, 127)


def test_align_on_a_waveform_with_isi():
    time, v = waveform(STREAM, (-0.15, -0.05, 0.07, 0.15), post=0.1)
    samples = recover(time, v, UI, 10.5 * UI, 127 + 99)
    result = align_symbols(STREAM[40:167], samples, 100)
    assert (result.latency, result.errors) == (30, 0)


@pytest.mark.parametrize("max_latency", [127, 128, 200])
def test_align_refuses_the_prbs7_period(max_latency):
    with pytest.raises(ValueError, match="period 127"):
        align_symbols(STREAM[:127], np.tile(delayed(EQUAL, 0), 2), max_latency)


def test_align_refuses_what_it_cannot_tell_apart():
    with pytest.raises(ValueError, match="repeat"):
        align_symbols(np.tile([0, 1, 3, 2, 2], 30), np.tile(EQUAL, 50), 10)
    pattern = np.array([0, 3, 1, 1, 2, 0, 3, 3, 2, 1, 0, 0, 2, 3, 1, 2, 2, 0, 1, 3])
    with pytest.raises(ValueError, match="without error"):
        align_symbols(pattern, np.asarray(EQUAL)[np.tile(pattern, 4)], 30)


@pytest.mark.parametrize("call", [
    lambda: align_symbols(STREAM[:127], delayed(EQUAL, 0)[:130], 10),
    lambda: align_symbols(np.where(STREAM[:127] == 1, 0, STREAM[:127]), delayed(EQUAL, 0), 10),
    lambda: align_symbols(STREAM[:127], np.where(np.arange(300) == 50, np.nan, delayed(EQUAL, 0)), 10),
    lambda: align_symbols(STREAM[:127], delayed(EQUAL, 0), 0),
])
def test_align_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("early", [0.0, 0.25, -0.3])
def test_best_sampling_finds_the_centre(early):
    # Symbol 40 is sent first and sampling starts at symbol 10, early UI before its centre,
    # so the centre lies 30 + early UI on. Without ISI the errors are symmetric about it.
    time, v = waveform(STREAM, EQUAL)
    errors, offset = best_sampling(time, v, UI, (10.5 - early) * UI, STREAM[40:167], 100)
    assert errors == 0
    assert offset == pytest.approx(30 + early, abs=1 / 64)


def test_best_sampling_rejects_a_short_waveform():
    time, v = waveform(STREAM[:200], EQUAL)
    with pytest.raises(ValueError, match="outside"):
        best_sampling(time, v, UI, 10.5 * UI, STREAM[40:167], 100)


# Eyes

SKIP = 4
CENTRE = (SKIP + 0.5) * UI
SENT = STREAM[SKIP:140 - SKIP]


def isi_eyes(levels):
    time, v = waveform(STREAM[:140], levels, post=0.1)
    return eyes(time, v, UI, CENTRE, SENT, levels)


def test_eyes_of_known_isi():
    """Levels of -150, -50, 50 and 150 mV with a 0.1 post-cursor, thresholds -100, 0, 100 mV.

    The 132 symbols hold every run of three symbols. At the centre the lowest symbol above
    threshold k is v[k+1] + 0.1 v[0] and the highest below it v[k] + 0.1 v[3], so every
    eye is 100 - 0.1 * 300 = 70 mV high. A line from a centre x mV inside the threshold to a
    neighbour y mV beyond it crosses x / (x + y) UI from the centre. Eye 0 closes on the
    left with symbols 3, 3, 0 (x = 35, y = 265, 0.11667 UI) and on the right with 3, 0, 3
    (x = 35, y = 235, 0.12963 UI). Eye 1 closes with 0, 0, 2 (x = 35, y = 165, 0.175 UI)
    and with 0, 2, 0 (x = 35, y = 145, 0.19444 UI). Eye 2 mirrors eye 0.
    """
    result = isi_eyes(EQUAL)
    expected = [(-0.116667, 0.129630), (-0.175, 0.194444), (-0.116667, 0.129630)]
    for found, (left, right) in zip(result.eyes, expected):
        assert found.height == pytest.approx(0.07, abs=1e-6)
        assert found.best_phase == pytest.approx(0.0, abs=1e-6)
        assert found.left == pytest.approx(left, abs=1e-3)
        assert found.right == pytest.approx(right, abs=1e-3)
        assert found.width == pytest.approx(right - left, abs=1e-3)
    assert result.thresholds == pytest.approx([-0.1, 0.0, 0.1])
    assert result.levels == pytest.approx(EQUAL)
    assert result.rlm == pytest.approx(1.0)
    assert result.height == pytest.approx(0.07, abs=1e-6)
    assert result.width == pytest.approx(0.246296, abs=1e-3)


# Levels -150, -70, 50, 150 mV (thresholds -110, -10, 100 mV) give heights of spacing less
# 30 mV. Eye 0: left 3, 3, 0 at 25 / 300, right 3, 0, 3 at 25 / 270. Eye 1: left 3, 3, 1
# at 45 / 220, right 3, 1, 3 at 45 / 198. Eye 2: left 0, 0, 3 at 35 / 300, right 0, 3, 0
# at 35 / 270. The mirrored levels give the same eyes in reverse order.
LOW_NARROW = [(0.05, 25 / 300 + 25 / 270), (0.09, 45 / 220 + 45 / 198), (0.07, 35 / 300 + 35 / 270)]


@pytest.mark.parametrize("levels, expected", [
    ((-0.15, -0.07, 0.05, 0.15), LOW_NARROW),
    ((-0.15, -0.05, 0.07, 0.15), LOW_NARROW[::-1]),
])
def test_unequal_eyes_in_either_order(levels, expected):
    result = isi_eyes(levels)
    for found, (height, width) in zip(result.eyes, expected):
        assert found.height == pytest.approx(height, abs=1e-6)
        assert found.width == pytest.approx(width, abs=1e-3)
    assert result.height == pytest.approx(0.05, abs=1e-6)
    assert result.width == pytest.approx(0.175926, abs=1e-3)
    assert result.rlm == pytest.approx(0.8)


def test_eyes_reject_bad_input():
    time, v = waveform(STREAM[:140], EQUAL, post=0.1)
    with pytest.raises(ValueError, match="never occurs"):
        eyes(time, v, UI, CENTRE, np.where(SENT == 2, 3, SENT), EQUAL)
    with pytest.raises(ValueError, match="NaN"):
        eyes(time, np.where(np.arange(v.size) == 2000, np.nan, v), UI, CENTRE, SENT, EQUAL)
    with pytest.raises(ValueError):
        eyes(time[:-1], v, UI, CENTRE, SENT, EQUAL)
    with pytest.raises(ValueError, match="outside"):
        eyes(time, v, UI, CENTRE - 4 * UI, SENT, EQUAL)
    with pytest.raises(ValueError):
        eyes(time, v, UI, CENTRE, SENT, EQUAL[::-1])
    with pytest.raises(ValueError):
        eyes(time, v, UI, CENTRE, SENT, EQUAL[:3])
    with pytest.raises(ValueError):
        eyes(time, v, UI, CENTRE, np.append(SENT[:-1], 4), EQUAL)
