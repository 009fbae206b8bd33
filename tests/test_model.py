import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from larix import channel, model

CASES = Path(__file__).parent / "cases"
UI = model.UI
PER_UI = model.EYE_SAMPLES_PER_UI

# 1/2 Q(x) = 1e-12 gives x = 6.937, because each level carries half the bits and a
# neighbour differs half the time.
X_AT_TARGET = -ndtri(2e-12)


def rectangles(levels, per_ui=PER_UI, lead=3, tail=6):
    """A pulse of one flat level a UI, starting lead UI into the record."""
    value = np.concatenate([np.zeros(lead * per_ui), np.repeat(levels, per_ui), np.zeros(tail * per_ui)])
    return model.Waveform(UI * np.arange(value.size) / per_ui, value)


def flat_fit(delay=0.0, corner_hz=None):
    """A channel that is a pure delay, or a single pole with unit DC gain."""
    if corner_hz is None:
        return channel.ChannelFit(np.array([-1e15]), np.array([1e15]), 0.0, delay, 0.0)
    pole = 2 * np.pi * corner_hz
    return channel.ChannelFit(np.array([-pole]), np.array([pole]), 0.0, delay, 0.0)


# Statistical eye

def test_known_answer_constant():
    assert X_AT_TARGET == pytest.approx(6.937, abs=0.001)
    width, height = model.rectangle_eye_known_answer(0.2)
    assert width == pytest.approx(1 - 2 * 6.937 * 0.01, abs=1e-4)
    assert height == pytest.approx(0.2 - 2 * 6.937e-3, abs=1e-6)


def test_rectangle_without_isi():
    eye = model.statistical_eye(rectangles([0.2]), UI)
    width, height = model.rectangle_eye_known_answer(0.2)
    assert eye.width == pytest.approx(width, abs=0.002)
    assert eye.height * 1e3 == pytest.approx(height * 1e3, abs=0.05)
    assert eye.best_phase == pytest.approx(0.5, abs=0.01)
    assert eye.left == pytest.approx(0.0695, abs=0.002)


def test_jitter_and_noise_scale_the_closure():
    eye = model.statistical_eye(rectangles([0.2]), UI, jitter_ui=0.02, noise_v=2e-3)
    assert eye.width == pytest.approx(1 - 4 * X_AT_TARGET * 0.01, abs=0.003)
    assert eye.height * 1e3 == pytest.approx(200 - 4 * X_AT_TARGET, abs=0.1)


def test_two_tap_isi_inner_eye():
    # A post-cursor of either sign closes the eye by its own size. The inner level carries
    # a quarter of the bits, so 1/4 Q(x) = 1e-12.
    x = -ndtri(4e-12)
    for post in (0.06, -0.06):
        eye = model.statistical_eye(rectangles([0.2, post]), UI)
        assert eye.height * 1e3 == pytest.approx(200 - 60 - 2 * x, abs=0.05)


def test_three_tap_isi_inner_eye():
    # The worst level is 70 mV from the threshold with an eighth of the ones, the next 10 mV
    # above it, far enough not to count at 1 mV of noise.
    x = -ndtri(16e-12)
    eye = model.statistical_eye(rectangles([0.2, 0.03, -0.02, 0.01]), UI)
    assert eye.height * 1e3 == pytest.approx(200 - 60 - 2 * x, abs=0.05)


def test_offset_moves_levels_not_height():
    plain = model.statistical_eye(rectangles([0.2]), UI)
    shifted = model.statistical_eye(rectangles([0.2]), UI, offset=0.03)
    assert shifted.height == pytest.approx(plain.height, abs=1e-4)
    assert shifted.width == pytest.approx(plain.width, abs=0.002)


def test_closed_eye_has_no_width():
    eye = model.statistical_eye(rectangles([0.2, 0.2]), UI)
    assert eye.height == 0 and eye.width == 0


def test_bathtub_holds_the_target_at_its_edges():
    eye = model.statistical_eye(rectangles([0.2]), UI)
    inside = (eye.phases > eye.left + 0.01) & (eye.phases < eye.right - 0.01)
    assert np.all(eye.bathtub[inside] < 1e-12)
    assert eye.bathtub[np.argmin(np.abs(eye.phases - (eye.right + 0.02)))] > 1e-12


@pytest.mark.parametrize("value", [[], [0.1], [0.0, np.nan, 0.2]])
def test_eye_refuses_garbled_pulse(value):
    value = np.asarray(value, dtype=float)
    with pytest.raises(ValueError):
        model.statistical_eye(model.Waveform(UI * np.arange(value.size) / PER_UI, value), UI)


def test_eye_refuses_inverted_pulse():
    pulse = rectangles([0.2])
    with pytest.raises(ValueError, match="positive peak"):
        model.statistical_eye(model.Waveform(pulse.time, -pulse.value), UI)


def test_eye_refuses_coarse_or_uneven_grid():
    pulse = rectangles([0.2], per_ui=8)
    with pytest.raises(ValueError, match="uniform grid"):
        model.statistical_eye(pulse, UI)
    pulse = rectangles([0.2])
    time = pulse.time.copy()
    time[100:] += 0.3 * UI / PER_UI
    with pytest.raises(ValueError, match="uniform grid"):
        model.statistical_eye(model.Waveform(time, pulse.value), UI)


def test_eye_refuses_zero_noise():
    with pytest.raises(ValueError):
        model.statistical_eye(rectangles([0.2]), UI, noise_v=0)


# Pulse extraction

def synthetic_response(per_ui):
    """Smooth main cursor with a negative post-cursor, as a tap gives, in cursors of per_ui samples."""
    tau = np.arange(8 * per_ui) / per_ui
    rise = 1 / (1 + np.exp(-(tau - 1.3) / 0.08))
    fall = 1 / (1 + np.exp(-(tau - 2.3) / 0.08))
    return 0.3 * (rise - fall) - 0.05 * (fall - 1 / (1 + np.exp(-(tau - 3.3) / 0.08)))


def synthetic_wave(bits, response, first_bit, delay, offset, per_ui=64):
    time = np.arange(int((bits.size + 30) * per_ui)) * UI / per_ui
    wave = np.full(time.size, offset)
    for k in range(-16, bits.size + 20):
        start = first_bit + delay + k * UI
        wave += (model.extended_bit(bits, k) - 0.5) * np.interp(
            time - start, np.arange(response.size) * UI / per_ui, response, left=0, right=0)
    return time, wave


def test_least_squares_recovers_a_known_response():
    bits = model.pulse_pattern()
    response = synthetic_response(64)
    first_bit, delay = 200e-12, 11 * UI
    time, wave = synthetic_wave(bits, response, first_bit, delay, offset=0.012)
    found = model.latency(time, wave, bits, first_bit, UI)
    assert delay + 0.8 * UI < found < delay + 2 * UI
    response_time, fitted, offset, residual = model.single_bit_response(
        time, wave, bits, first_bit, UI, first_bit + delay, time[-1] - UI, delay - 2 * UI, cursors=12)
    expected = np.interp(response_time - delay, np.arange(response.size) * UI / 64, response, left=0, right=0)
    assert np.max(np.abs(fitted - expected)) < 1e-3
    assert offset == pytest.approx(0.012, abs=1e-4)
    assert residual < 1e-3
    assert fitted.min() == pytest.approx(-0.05, abs=0.003)


def test_extracted_pulse_and_bit_timing():
    bits = model.pulse_pattern()
    response = synthetic_response(64)
    time, vpad = synthetic_wave(bits, response, 200e-12, 11 * UI, offset=0.0)
    # a matched channel carries no reflection, so i = v / 100 ohm and the launched wave is v
    pulse = model.extract_pulse(3, bits, time, vpad, vpad / 100, vpad)
    assert pulse.code == 3
    # The step is 0.3 rise(t) - 0.05 rise(t - 1 UI), so it reaches half of 0.25 where the
    # rise is at 0.125 / 0.3, 0.027 UI ahead of the rise's own midpoint.
    start = 1.3 + 0.08 * math.log((0.125 / 0.3) / (1 - 0.125 / 0.3))
    assert pulse.bit_times[0] == pytest.approx(200e-12 + 11 * UI + start * UI, abs=0.3e-12)
    assert np.allclose(np.diff(pulse.bit_times), UI)
    assert np.allclose(pulse.response, pulse.pad_response, atol=1e-9)
    peak = pulse.response_time[np.argmax(pulse.response)]
    assert 0 < peak < UI
    # the bit timing puts every bit centre on its own level
    centres = np.interp(pulse.bit_times + 0.5 * UI, time, vpad)
    later = pulse.bit_times + 0.5 * UI > time[0] + 20 * UI
    assert np.all((centres[later] > 0) == (bits[later] == 1))


def test_inverted_pad_is_refused():
    bits = model.pulse_pattern()
    time, vpad = synthetic_wave(bits, synthetic_response(64), 200e-12, 11 * UI, offset=0.0)
    with pytest.raises(ValueError):
        model.extract_pulse(0, bits, time, -vpad, -vpad / 100, -vpad)


def test_short_wave_is_refused():
    bits = model.pulse_pattern()
    time, wave = synthetic_wave(bits, synthetic_response(64), 200e-12, 11 * UI, offset=0.0)
    keep = time < 30 * UI
    with pytest.raises(ValueError):
        model.extract_pulse(0, bits, time[keep], wave[keep], wave[keep] / 100, wave[keep])


def test_pattern_holds_isolated_bits_and_long_runs():
    bits = model.pulse_pattern()
    stream = "".join(str(model.extended_bit(bits, k)) for k in range(-8, bits.size + 16))
    assert bits.size % 8 == 0
    assert "00000010000001" in stream and "11111101111111" in stream
    assert stream.startswith("".join(map(str, model.prbs.prbs7(8))) * 2)


# Channel and far end

def test_far_end_through_a_pure_delay_is_the_launched_wave():
    bits = model.pulse_pattern()
    time, vpad = synthetic_wave(bits, synthetic_response(64), 200e-12, 11 * UI, offset=0.01)
    pulse = model.extract_pulse(0, bits, time, vpad, vpad / 100, vpad)
    far, offset = model.far_end(pulse, flat_fit(delay=100e-12))
    expected = np.interp(far.time - 100e-12, pulse.response_time, pulse.response, left=0, right=0)
    assert np.max(np.abs(far.value - expected)) < 0.01 * pulse.response.max()
    assert offset == pytest.approx(pulse.offset, rel=1e-3)


def test_far_end_through_a_pole_keeps_its_area():
    bits = model.pulse_pattern()
    time, vpad = synthetic_wave(bits, synthetic_response(64), 200e-12, 11 * UI, offset=0.0)
    pulse = model.extract_pulse(0, bits, time, vpad, vpad / 100, vpad)
    far, _ = model.far_end(pulse, flat_fit(corner_hz=5e9))
    launched_area = np.trapezoid(pulse.response, pulse.response_time)
    assert np.trapezoid(far.value, far.time) == pytest.approx(launched_area, rel=0.01)
    assert far.value.max() < 0.9 * pulse.response.max()


def test_corner_cfac_from_header():
    class Header:
        header = ".include x.pm\n.temp 105\n.param vdd=0.665\n.param rfac=1.15 cfac=1.1\n"

    assert model.corner_cfac(Header) == pytest.approx(1.1)
    Header.header = ".param vdd=0.7\n"
    with pytest.raises(ValueError):
        model.corner_cfac(Header)


# PRBS eye

def test_prbs_eye_of_an_ideal_pulse():
    bits = model.lane_bits()
    pulse = model.PulseResponse(
        code=0, ui=UI, bits=bits, bit_times=UI * np.arange(bits.size), time=np.array([0.0, 1.0]),
        pad_v=np.zeros(2), launched_v=np.zeros(2), far_v=np.zeros(2), response_time=np.arange(4 * 32) * UI / 32 - UI,
        response=np.concatenate([np.zeros(32), np.full(32, 0.2), np.zeros(64)]), offset=0.0,
        pad_response=np.zeros(128), pad_offset=0.0, residual_v=0.0)
    result, wave, _ = model.prbs_eye(pulse, flat_fit(), bits)
    assert result.height == pytest.approx(0.2, abs=0.005)
    assert result.width == pytest.approx(1.0, abs=0.05)
    closed, _, _ = model.prbs_eye(pulse, flat_fit(corner_hz=3e9), bits)
    assert closed.height < 0.8 * result.height


def test_bits_before_and_after_the_pattern():
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 0] * 2 + [0, 1, 1, 0, 0, 0, 1, 1], dtype=np.uint8)
    assert [model.extended_bit(bits, k) for k in range(-8, 0)] == [1, 1, 0, 1, 0, 0, 1, 0]
    assert all(model.extended_bit(bits, k) == 1 for k in (-9, -100))
    assert [model.extended_bit(bits, k) for k in range(24, 32)] == [0, 1, 1, 0, 0, 0, 1, 1]


def test_superposition_levels_and_history():
    far = rectangles([0.2], lead=0, tail=0)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 3, dtype=np.uint8)
    wave = model.superpose(far, 0.01, UI, bits, bits.size)
    centres = np.interp((np.arange(bits.size) + 0.5) * UI, wave.time, wave.value)
    assert np.allclose(centres, np.where(bits == 1, 0.11, -0.09), atol=1e-9)
    # A tail of 0.1 mV for 299 UI carries the operating point into bit 0. The word before bit 0
    # holds four ones and four zeros, and the 291 bits before it rest at bit 0, a zero.
    tail = model.Waveform(UI * np.arange(300 * PER_UI) / PER_UI,
                          np.concatenate([np.full(PER_UI, 0.2), np.full(299 * PER_UI, 1e-4)]))
    early = model.superpose(tail, 0.0, UI, bits, bits.size)
    assert np.interp(0.5 * UI, early.time, early.value) == pytest.approx(-0.1 - 0.5 * 291e-4, abs=1e-6)


def test_prbs_eye_refuses_short_bits():
    with pytest.raises(ValueError):
        model.prbs_eye(None, flat_fit(), np.zeros(10))


def test_error_pct():
    assert model.error_pct(120, 100) == pytest.approx(20)
    assert model.error_pct(80, 100) == pytest.approx(20)
    with pytest.raises(ValueError):
        model.error_pct(80, 0)


# Choice of the FFE code

def eye(width, height):
    return model.StatisticalEye(height, width, 0.0, -width / 2, width / 2, np.zeros(1), np.zeros(1))


def test_choice_picks_the_widest_in_both_orders():
    first = {2: eye(0.40, 0.10), 5: eye(0.45, 0.05)}
    second = {5: eye(0.45, 0.05), 2: eye(0.40, 0.10)}
    assert model.choose_ffe(first) == 5
    assert model.choose_ffe(second) == 5
    assert model.choose_ffe({2: eye(0.45, 0.05), 5: eye(0.40, 0.10)}) == 2


def test_choice_ties_go_to_height_then_lower_code():
    assert model.choose_ffe({1: eye(0.45, 0.05), 4: eye(0.45, 0.08)}) == 4
    assert model.choose_ffe({4: eye(0.45, 0.08), 1: eye(0.45, 0.05)}) == 4
    assert model.choose_ffe({6: eye(0.45, 0.08), 3: eye(0.45, 0.08)}) == 3


@pytest.mark.parametrize("eyes", [{}, {8: eye(0.4, 0.1)}, {1: eye(math.nan, 0.1)}, {"3": eye(0.4, 0.1)}])
def test_choice_refuses_garbled_eyes(eyes):
    with pytest.raises(ValueError):
        model.choose_ffe(eyes)


# Committed choice

def test_committed_choice_is_generated_and_consistent():
    lines = model.CODE_FILE.read_text().splitlines()
    assert lines[0].startswith(f"# Generated by {model.COMMAND}")
    code = model.read_code_file()
    table = model.tomllib.loads(model.CODE_FILE.read_text())
    eyes = {int(k): eye(table["width_ui"][k], table["height_mv"][k] / 1e3) for k in table["width_ui"]}
    assert sorted(eyes) == list(range(8))
    assert model.choose_ffe(eyes) == code


def test_garbled_code_file_is_refused():
    with pytest.raises(ValueError):
        model.read_code_file(CASES / "model_code_garbled.toml")
    with pytest.raises(ValueError):
        model.read_code_file(CASES / "no_such_file.toml")


def test_code_file_round_trip(tmp_path):
    eyes = {code: eye(0.4 + 0.01 * code, 0.1) for code in range(8)}
    path = model.write_code_file("ss", eyes, 7, 40, 2, tmp_path / "ffe.toml")
    assert model.read_code_file(path) == 7


# PAM4 statistical eye

def test_pam4_known_answer_constants():
    width, height = model.pam4_rectangle_known_answer(0.3)
    # 1/2 Q(x) = 1e-6 at x = 4.611 and 1/4 Q(x) = 1e-6 at x = 4.465
    assert width == pytest.approx(1 - 2 * 4.611 * 0.01, abs=1e-4)
    assert height == pytest.approx(0.1 - 2 * 4.465e-3, abs=1e-6)


def test_pam4_characteristic_function_enumerates_the_symbols():
    cursors = np.array([[0.04, -0.013], [0.0, 0.02]])
    freq = np.linspace(-300.0, 300.0, 7)
    found = model.pam4_characteristic_function(cursors, 1e-3, freq)
    weights = model.PAM4_WEIGHTS
    for row, (first, second) in enumerate(cursors):
        expected = np.zeros(freq.size, dtype=complex)
        for a in weights:
            for b in weights:
                expected += np.exp(-2j * np.pi * freq * (a * first + b * second)) / 16
        expected *= np.exp(-2 * (np.pi * freq * 1e-3) ** 2)
        assert np.allclose(found[row], expected.real, atol=1e-12)
        assert np.allclose(expected.imag, 0.0, atol=1e-12)


def test_pam4_rectangle_without_isi():
    found = model.pam4_statistical_eye(rectangles([0.3]), UI)
    width, height = model.pam4_rectangle_known_answer(0.3)
    assert found.width == pytest.approx(width, abs=0.002)
    assert found.height * 1e3 == pytest.approx(height * 1e3, abs=0.05)
    assert found.thresholds == pytest.approx([-0.1, 0.0, 0.1], abs=1e-4)
    assert found.sampling_phase == pytest.approx(0.5, abs=0.01)
    for eye in found.eyes:
        assert eye.height * 1e3 == pytest.approx(height * 1e3, abs=0.05)
    # the neighbour lies across an outer threshold 3/8 of the time
    outer = 1 + 2 * ndtri(8e-6 / 3) * 0.01
    assert found.eyes[0].width == pytest.approx(outer, abs=0.002)
    assert found.eyes[2].width == pytest.approx(outer, abs=0.002)
    assert found.eyes[1].width == pytest.approx(found.width)


def test_pam4_post_cursor_closes_every_eye_by_its_size():
    # The worst level of each edge comes with the farthest previous symbol, a sixteenth of
    # the symbols, so 1/16 Q(x) = 1e-6.
    x = -ndtri(16e-6)
    for post in (0.06, -0.06):
        found = model.pam4_statistical_eye(rectangles([0.3, post]), UI)
        for eye in found.eyes:
            assert eye.height * 1e3 == pytest.approx(100 - 60 - 2 * x, abs=0.05)


def test_pam4_offset_moves_thresholds_not_heights():
    plain = model.pam4_statistical_eye(rectangles([0.3]), UI)
    shifted = model.pam4_statistical_eye(rectangles([0.3]), UI, offset=0.02)
    assert shifted.thresholds == pytest.approx(plain.thresholds + 0.02, abs=1e-6)
    assert shifted.height == pytest.approx(plain.height, abs=1e-4)
    assert shifted.width == pytest.approx(plain.width, abs=0.002)


def test_pam4_closed_eye_has_no_width():
    found = model.pam4_statistical_eye(rectangles([0.3, 0.12]), UI)
    assert found.height == 0 and found.width == 0


def test_pam4_bathtubs_hold_the_target_at_their_edges():
    found = model.pam4_statistical_eye(rectangles([0.3]), UI)
    for eye in found.eyes:
        inside = (eye.phases > eye.left + 0.01) & (eye.phases < eye.right - 0.01)
        assert np.all(eye.bathtub[inside] < 1e-6)
        assert eye.bathtub[np.argmin(np.abs(eye.phases - (eye.right + 0.02)))] > 1e-6


def test_pam4_eye_refuses_inverted_pulse_and_zero_noise():
    pulse = rectangles([0.3])
    with pytest.raises(ValueError, match="positive peak"):
        model.pam4_statistical_eye(model.Waveform(pulse.time, -pulse.value), UI)
    with pytest.raises(ValueError):
        model.pam4_statistical_eye(pulse, UI, noise_v=0)
    with pytest.raises(ValueError):
        model.pam4_statistical_eye(pulse, UI, ser=0.6)


def test_widest_open_takes_the_widest_run():
    axis = np.arange(10.0)
    error = np.array([1, 0, 1, 1, 0, 0, 0, 1, 0, 1], dtype=float) + 1e-9
    width, start, stop = model.widest_open(axis, error, 1e-6)
    assert 3 < start < 4 and 6 < stop < 7
    assert model.widest_open(axis, np.ones(10), 1e-6)[0] == 0.0


# PAM4 pulse runs

class FakeSetup:
    corner = "ss"
    header = "* ss\n.param vdd=0.7 rfac=1 cfac=1\n"
    cells = ""
    vdd = 0.7
    wiring = 2


def serial_levels(deck, node):
    found = re.search(rf"^Vserial_{node} \S+ 0 pwl\((.*)\)$", deck, re.MULTILINE)
    return found.group(1)


def test_pam4_pulse_deck_drives_the_lsb_path_with_the_msb_bits():
    bits = model.pulse_pattern()
    settings = dict(model.codes.defaults(), ffe=4, mode=1)
    deck = model.pulse_deck(FakeSetup, bits, settings, 3e-9, lsb_bits=bits)
    assert deck.startswith("* Larix PAM4 pulse run, FFE code 4")
    assert "larix_driver" in deck and "larix_tx" not in deck
    for node in ("e", "eb", "o", "ob"):
        assert serial_levels(deck, f"l{node}") == serial_levels(deck, node)
    assert "Vcode_mode mode_src 0 0.7" in deck
    nrz = model.pulse_deck(FakeSetup, bits, dict(settings, mode=0), 3e-9)
    assert nrz.startswith("* Larix pulse run, FFE code 4")
    assert set(serial_levels(nrz, "le").split()) <= {"0.000p", "0.0000"}


def test_pulse_run_refuses_an_unknown_mode(tmp_path):
    with pytest.raises(ValueError, match="mode"):
        model.run_pulse(FakeSetup, tmp_path, model.codes.defaults(), 3, "pam8")


def test_pam4_superposition_levels():
    far = rectangles([0.3], lead=0, tail=0)
    symbols = np.array([0, 1, 2, 3, 3, 1, 0, 2] * 3, dtype=np.uint8)
    wave = model.superpose(far, 0.01, UI, symbols, symbols.size, weights=model.PAM4_WEIGHTS)
    centres = np.interp((np.arange(symbols.size) + 0.5) * UI, wave.time, wave.value)
    assert np.allclose(centres, 0.01 + 0.3 * (2 * symbols.astype(float) - 3) / 6, atol=1e-9)


# PAM4 agreement

def pam4_pulse(levels, mode="pam4", per_ui=32, lead=1):
    """An outer-step pulse of one flat level a UI, as a PAM4 pulse run would give it."""
    response = np.concatenate([np.zeros(lead * per_ui), np.repeat(levels, per_ui), np.zeros(4 * per_ui)])
    bits = model.pulse_pattern()
    return model.PulseResponse(
        code=5, ui=UI, bits=bits, bit_times=UI * np.arange(bits.size), time=np.array([0.0, 1.0]),
        pad_v=np.zeros(2), launched_v=np.zeros(2), far_v=np.zeros(2),
        response_time=(np.arange(response.size) - lead * per_ui) * UI / per_ui, response=response,
        offset=0.0, pad_response=np.zeros(response.size), pad_offset=0.0, residual_v=2e-4, mode=mode)


def load_pam4_bench():
    import importlib.util
    import sys

    benches = Path(__file__).resolve().parent.parent / "benches"
    sys.path.insert(0, str(benches))
    spec = importlib.util.spec_from_file_location("pam4_lane", benches / "pam4_lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pam4_eye_of_an_ideal_pulse():
    bench = load_pam4_bench()
    symbols = bench.symbol_stream()
    found, errors, _, _ = model.pam4_prbs_eye(pam4_pulse([0.3]), flat_fit(), symbols, bench.LEAD_SYMBOLS,
                                              bench.CHECKED_SYMBOLS)
    assert errors == 0
    assert found.levels == pytest.approx([-0.15, -0.05, 0.05, 0.15], abs=1e-6)
    assert found.height == pytest.approx(0.1, abs=1e-4)
    # linear interpolation of the 32-sample pulse gives each edge 1/32 UI
    assert 1 - 1 / 32 - 0.005 < found.width <= 1.0


def test_pam4_eye_of_a_post_cursor():
    # Every pair of neighbouring symbols occurs in the 127 checked, so each eye loses the
    # post-cursor's whole size.
    bench = load_pam4_bench()
    symbols = bench.symbol_stream()
    # a delay of a whole number of samples, so the FFT adds no ringing to the edges
    found, errors, _, _ = model.pam4_prbs_eye(pam4_pulse([0.3, 0.03]), flat_fit(delay=1.5 * UI), symbols,
                                              bench.LEAD_SYMBOLS, bench.CHECKED_SYMBOLS)
    assert errors == 0
    for eye in found.eyes:
        assert eye.height == pytest.approx(0.07, abs=1e-4)
    closed, _, _, _ = model.pam4_prbs_eye(pam4_pulse([0.3]), flat_fit(corner_hz=3e9), symbols,
                                          bench.LEAD_SYMBOLS, bench.CHECKED_SYMBOLS)
    assert closed.height < 0.8 * found.height


def test_pam4_agreement_against_the_transistor_figures(monkeypatch):
    bench = load_pam4_bench()
    monkeypatch.setattr(model, "channel_fit", lambda cfac: flat_fit())
    found = model.pam4_agreement(FakeSetup, None, None, bench.symbol_stream(), bench.LEAD_SYMBOLS,
                                 bench.CHECKED_SYMBOLS, 80.0, 0.8, pulse=pam4_pulse([0.3]))
    assert found["model_height_mv"] == pytest.approx(100.0, abs=0.1)
    assert found["model_height_error_pct"] == pytest.approx(25.0, abs=0.2)
    assert found["model_width_error_pct"] == pytest.approx((found["model_width_ui"] - 0.8) / 0.8 * 100)
    assert 1 - 1 / 32 - 0.005 < found["model_width_ui"] <= 1.0
    assert found["model_symbol_errors"] == 0
    assert found["model_pulse_residual_mv"] == pytest.approx(0.2)
    with pytest.raises(ValueError):
        model.pam4_agreement(FakeSetup, None, None, bench.symbol_stream(), bench.LEAD_SYMBOLS,
                             bench.CHECKED_SYMBOLS, 0.0, 0.8, pulse=pam4_pulse([0.3]))


def test_pam4_eye_refuses_an_nrz_pulse_or_a_short_stream():
    bench = load_pam4_bench()
    symbols = bench.symbol_stream()
    with pytest.raises(ValueError, match="NRZ"):
        model.pam4_prbs_eye(pam4_pulse([0.3], mode="nrz"), flat_fit(), symbols, 24, 127)
    with pytest.raises(ValueError):
        model.pam4_prbs_eye(pam4_pulse([0.3]), flat_fit(), symbols[:100], 24, 127)
    with pytest.raises(ValueError):
        model.pam4_prbs_eye(pam4_pulse([0.3]), flat_fit(), symbols + 4, 24, 127)


def test_pam4_bench_searches_the_same_latencies():
    assert load_pam4_bench().MAX_LATENCY == model.MAX_LATENCY


# Choice of the PAM4 FFE code

def pam4_eye(width, height):
    return model.Pam4Eye(height, width, 0.0, np.zeros(3), ())


def test_pam4_choice_takes_the_highest_wide_enough_eye():
    eyes = {2: pam4_eye(0.30, 0.020), 4: pam4_eye(0.27, 0.024), 6: pam4_eye(0.24, 0.030)}
    assert model.choose_pam4_ffe(eyes) == 4
    assert model.choose_pam4_ffe(dict(reversed(list(eyes.items())))) == 4
    assert model.choose_pam4_ffe(eyes, floor_ui=0.2) == 6


def test_pam4_choice_takes_the_widest_of_the_heights_within_the_noise():
    assert model.choose_pam4_ffe({3: pam4_eye(0.45, 0.0193), 4: pam4_eye(0.37, 0.0195)}) == 3
    assert model.choose_pam4_ffe({3: pam4_eye(0.45, 0.0180), 4: pam4_eye(0.37, 0.0195)}) == 4
    assert model.choose_pam4_ffe({3: pam4_eye(0.45, 0.0180), 4: pam4_eye(0.37, 0.0195)}, band_v=2e-3) == 3


def test_pam4_choice_ties_go_to_width_then_lower_code():
    assert model.choose_pam4_ffe({1: pam4_eye(0.30, 0.02), 3: pam4_eye(0.32, 0.02)}) == 3
    assert model.choose_pam4_ffe({5: pam4_eye(0.30, 0.02), 3: pam4_eye(0.30, 0.02)}) == 3
    assert model.choose_pam4_ffe({5: pam4_eye(0.30, 0.0205), 3: pam4_eye(0.30, 0.02)}) == 5


def test_pam4_choice_without_a_wide_enough_eye_takes_the_highest():
    assert model.choose_pam4_ffe({1: pam4_eye(0.20, 0.010), 3: pam4_eye(0.10, 0.015)}) == 3


@pytest.mark.parametrize("eyes", [{}, {8: pam4_eye(0.3, 0.02)}, {1: pam4_eye(0.3, math.nan)}])
def test_pam4_choice_refuses_garbled_eyes(eyes):
    with pytest.raises(ValueError):
        model.choose_pam4_ffe(eyes)


def test_committed_pam4_choice_is_generated_and_consistent():
    text = model.PAM4_CODE_FILE.read_text()
    assert text.splitlines()[0].startswith(f"# Generated by {model.PAM4_COMMAND}")
    table = model.tomllib.loads(text)
    assert table["corner"] == "ss"
    assert table["trim"] == model.codes.DEFAULTS["trim"]
    assert table["ser"] == model.TARGET_SER
    eyes = {int(k): pam4_eye(table["width_ui"][k], table["height_mv"][k] / 1e3) for k in table["width_ui"]}
    assert sorted(eyes) == list(range(8))
    chosen = model.choose_pam4_ffe(eyes, table["width_floor_ui"], table["height_band_mv"] / 1e3)
    assert chosen == model.read_pam4_code_file()


def test_pam4_code_file_round_trip(tmp_path):
    eyes = {code: pam4_eye(0.3, 0.02 + 0.001 * code) for code in range(8)}
    path = model.write_pam4_code_file("ss", eyes, 7, 41, 8, 2, tmp_path / "pam4.toml")
    assert model.read_pam4_code_file(path) == 7
    with pytest.raises(ValueError):
        model.read_pam4_code_file(tmp_path / "no_such_file.toml")


# Segments of the PAM4 drive

class SegmentPulse:
    def __init__(self, peak, begin, start=-50e-12, step=1e-12, width=20e-12):
        self.response_time = np.arange(start, 400e-12, step)
        self.response = peak * np.exp(-0.5 * ((self.response_time - 30e-12) / width) ** 2)
        self.bit_times = model.FIRST_PHASE + begin + model.UI * np.arange(4)


def test_segments_that_add_have_no_superposition_error():
    pulses = {"msb": SegmentPulse(0.2, 500e-12), "lsb": SegmentPulse(0.1, 500e-12), "both": SegmentPulse(0.3, 500e-12)}
    found = model.segment_figures(pulses)
    assert found.superposition_error_pct == pytest.approx(0.0, abs=1e-9)
    assert found.skew_s == pytest.approx(0.0)
    assert found.peaks_v["both"] == pytest.approx(0.3)


def test_a_compressed_sum_reads_as_a_positive_error():
    # the tt row: 193.9 + 104.2 against 263.3 at the MSB's peak is 1.132
    pulses = {"msb": SegmentPulse(0.1939, 500e-12), "lsb": SegmentPulse(0.1042, 500e-12),
              "both": SegmentPulse(0.2633, 500e-12)}
    assert model.segment_figures(pulses).superposition_error_pct == pytest.approx(100 * (0.2981 / 0.2633 - 1))


def test_a_late_lsb_segment_reads_as_positive_skew_and_is_compared_on_one_time_axis():
    late = SegmentPulse(0.1, 505e-12)
    pulses = {"msb": SegmentPulse(0.2, 500e-12), "lsb": late, "both": SegmentPulse(0.3, 500e-12)}
    found = model.segment_figures(pulses)
    assert found.skew_s == pytest.approx(5e-12)
    # the LSB response is read 5 ps before its own peak
    expected = 0.1 * math.exp(-0.5 * (5e-12 / 20e-12) ** 2)
    assert found.peaks_v["lsb"] == pytest.approx(expected, rel=1e-3)


def test_segment_figures_refuse_a_response_that_misses_the_peak():
    pulses = {"msb": SegmentPulse(0.2, 500e-12), "lsb": SegmentPulse(0.1, 500e-12),
              "both": SegmentPulse(0.3, 500e-12, start=100e-12)}
    with pytest.raises(ValueError):
        model.segment_figures(pulses)
    pulses["both"] = SegmentPulse(-0.3, 500e-12)
    with pytest.raises(ValueError):
        model.segment_figures(pulses)
