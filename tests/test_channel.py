import numpy as np
import pytest

from larix import channel


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    figures = channel.run_bench(folder)
    return folder, figures


# Generated netlist

def test_committed_trace_matches_generator():
    assert channel.TRACE_FILE.read_text() == channel.trace_netlist()


def test_netlist_has_every_section():
    text = channel.trace_netlist()
    assert channel.SECTIONS >= 20
    assert text.count("\nK") == channel.SECTIONS
    assert text.count("\nLp") == channel.SECTIONS
    assert "rfac" not in text and "cfac" not in text


# Line constants

def test_mode_impedances_at_nyquist():
    line = channel.package_line()
    for mode, expected in (("odd", channel.ODD_IMPEDANCE), ("even", channel.EVEN_IMPEDANCE)):
        impedance = np.sqrt(line.series_impedance(8e9, mode) / line.shunt_admittance(8e9, mode))
        assert abs(impedance) == pytest.approx(expected, rel=0.01)


def test_skin_resistance_follows_square_root():
    line = channel.package_line()
    freq = np.geomspace(100e6, 20e9, 50)
    skin = line.resistance(freq) - channel.DC_RESISTANCE
    expected = channel.SKIN_RESISTANCE * np.sqrt(freq / 1e9)
    assert np.all(np.abs(skin / expected - 1) < 0.06)
    assert line.resistance(0.0) == pytest.approx(channel.DC_RESISTANCE)


def test_dielectric_conductance_follows_frequency():
    line = channel.package_line()
    freq = np.geomspace(1e9, 40e9, 50)
    capacitance = line.ground_capacitance + 2 * line.mutual_capacitance
    tangent = line.conductance(freq) / (2 * np.pi * freq * capacitance)
    assert np.all(np.abs(tangent / channel.LOSS_TANGENT - 1) < 0.08)


def test_delay_is_a_package_trace():
    line = channel.package_line()
    assert 100e-12 < line.front_delay < line.delay < 300e-12


# Two-port algebra with known answers

def test_series_resistor_s21():
    assert channel.s21_from_abcd(channel.series_abcd(100.0)) == pytest.approx(0.5)
    assert channel.s21_from_abcd(channel.shunt_abcd(1 / 25.0)) == pytest.approx(0.5)
    assert channel.s11_from_abcd(channel.series_abcd(100.0)) == pytest.approx(0.5)


def test_ladder_loss_at_nyquist():
    loss = -channel.decibel(channel.sdd21_ladder(8e9))
    assert loss == pytest.approx(6.0, abs=0.2)
    assert -channel.decibel(channel.sdd21_ladder(8e9, pads=True)) > loss


def test_ladder_against_closed_form_line():
    freq = np.linspace(10e6, 20e9, 400)
    ladder = channel.sdd21_ladder(freq)
    line = channel.sdd21_line(freq)
    error = np.abs(channel.decibel(ladder) - channel.decibel(line))
    assert np.max(error[freq <= 8e9]) < 0.05
    assert np.max(error) < 0.4
    assert np.max(np.abs(np.angle(ladder / line, deg=True))[freq <= 8e9]) < 2


def test_ladder_converges_on_line():
    # a coarse ladder must be further off, so the check above is not blind
    coarse = abs(channel.decibel(channel.sdd21_ladder(16e9, sections=20)) - channel.decibel(channel.sdd21_line(16e9)))
    fine = abs(channel.decibel(channel.sdd21_ladder(16e9)) - channel.decibel(channel.sdd21_line(16e9)))
    assert coarse > 3 * fine


# Pulse by FFT

def test_pulse_of_flat_channel_is_the_trapezoid():
    time, pulse = channel.pulse_by_fft(lambda f: np.ones_like(f))
    assert np.max(pulse) == pytest.approx(1.0, abs=0.01)
    above = time[pulse > 0.5]
    assert above[-1] - above[0] == pytest.approx(channel.PULSE_WIDTH, abs=1e-12)
    assert above[0] == pytest.approx(channel.PULSE_DELAY + channel.PULSE_EDGE / 2, abs=1e-12)


def test_pulse_of_delay_moves_it():
    delay = 100e-12
    time, pulse = channel.pulse_by_fft(lambda f: 0.5 * np.exp(-2j * np.pi * f * delay))
    above = time[pulse > 0.25]
    assert np.max(pulse) == pytest.approx(0.5, abs=0.01)
    assert above[0] == pytest.approx(channel.PULSE_DELAY + channel.PULSE_EDGE / 2 + delay, abs=1e-12)


# Vector fit

POLES = 2 * np.pi * np.array([-4e9, -2e9 + 9e9j, -2e9 - 9e9j])
RESIDUES = 2 * np.pi * np.array([2.4e9, 1e9 + 0.5e9j, 1e9 - 0.5e9j])
DELAY = 150e-12


def known_response(freq):
    s = 2j * np.pi * freq
    return np.sum(RESIDUES / (s[:, None] - POLES), axis=1) * np.exp(-s * DELAY)


def test_fit_recovers_known_poles_and_delay():
    freq = np.linspace(10e6, 20e9, 300)
    fit = channel.fit_channel(freq, known_response(freq), real_poles=1, complex_poles=1)
    assert fit.delay == pytest.approx(DELAY, abs=0.5e-12)
    order = np.argsort(fit.poles.imag)
    expected = np.argsort(POLES.imag)
    assert np.allclose(fit.poles[order], POLES[expected], rtol=0.01)
    assert np.allclose(fit.residues[order], RESIDUES[expected], rtol=0.02)
    assert np.max(np.abs(channel.evaluate_fit(fit, freq) - known_response(freq))) < 1e-3


def test_fit_with_given_delay_keeps_it():
    freq = np.linspace(10e6, 20e9, 300)
    fit = channel.fit_channel(freq, known_response(freq), real_poles=1, complex_poles=1, delay=DELAY)
    assert fit.delay == DELAY
    assert fit.rms_error < 1e-4


@pytest.mark.parametrize("freq, response", [
    (np.array([]), np.array([])),
    (np.linspace(1e9, 2e9, 20), np.full(20, np.nan)),
    (np.linspace(1e9, 2e9, 20), np.ones(19)),
    (np.linspace(2e9, 1e9, 20), np.ones(20)),
])
def test_fit_refuses_bad_input(freq, response):
    with pytest.raises(ValueError):
        channel.fit_channel(freq, response)


def test_fit_refuses_bad_delay():
    freq = np.linspace(10e6, 20e9, 100)
    with pytest.raises(ValueError):
        channel.fit_channel(freq, known_response(freq), delay=float("nan"))


def test_fit_of_channel():
    freq = np.linspace(10e6, 20e9, 500)
    sdd21 = channel.sdd21_ladder(freq, pads=True)
    fit = channel.fit_channel(freq, sdd21, delay=160e-12)
    assert np.all(fit.poles.real < 0)
    assert fit.rms_error < 1e-4
    fit_time, fit_pulse = channel.pulse_by_fft(lambda f: channel.evaluate_fit(fit, f) / 2)
    time, pulse = channel.pulse_by_fft(channel.channel_transfer)
    assert np.max(np.abs(fit_pulse - pulse)) < 0.03 * np.max(pulse)


# ngspice bench at tt

def test_bench_loss(bench):
    _, figures = bench
    assert -figures["sdd21_8ghz_db"] == pytest.approx(6.0, abs=0.2)
    assert figures["sdd21_pads_8ghz_db"] < figures["sdd21_8ghz_db"]


def test_bench_against_model(bench):
    folder, _ = bench
    figures = channel.compare_run(folder)
    assert figures["trace_ladder_error_db"] < 0.01
    assert figures["channel_ladder_error_db"] < 0.01
    assert figures["trace_line_error_8ghz_db"] < 0.05
    assert figures["pulse_error_pct"] < 1.0
    assert figures["fit_pulse_error_pct"] < 3.0


def test_reader_refuses_wrong_vector(bench, tmp_path):
    folder, _ = bench
    wrong = tmp_path / "trace_ac.txt"
    wrong.write_text((folder / "channel_ac.txt").read_text())
    with pytest.raises(ValueError):
        channel.read_ac(tmp_path, "trace")
    with pytest.raises(FileNotFoundError):
        channel.read_pulse(tmp_path, "channel")
