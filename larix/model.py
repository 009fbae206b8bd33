"""Statistical eye of the lane, from transistor pulse responses and the channel's vector fit."""

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import ndtri

from larix import channel, codes, measure, pam4, prbs, spice, waveform
from larix.lane import (CHANNEL, CHECKED_BITS, FIRST_PHASE, LEAD_BITS, MAX_LATENCY, MAX_STEP, UI,
                        DRIVER_FILES, deck_head, driver)

ROOT = Path(__file__).resolve().parent.parent
CODE_FILE = ROOT / "larix" / "ffe_code.toml"
PLOT_FILE = ROOT / "doc" / "plots" / "bathtub_ss.png"
COMMAND = "python3 -m larix.model choose"
PAM4_CODE_FILE = ROOT / "larix" / "pam4_ffe_code.toml"
PAM4_PLOT_FILE = ROOT / "doc" / "plots" / "bathtub_pam4_ss.png"
PAM4_COMMAND = "python3 -m larix.model choose-pam4"

# Assumptions of the statistical eye
JITTER_UI = 0.01
NOISE_V = 1e-3
TARGET_BER = 1e-12

# PAM4 links carry forward error correction, so their eyes are judged at a symbol error ratio
# of 1e-6. A pulse in PAM4 drive is a full outer step, and the four symbols weigh it by
# -3, -1, 1 and 3 sixths.
TARGET_SER = 1e-6
PAM4_WEIGHTS = (2 * np.arange(4) - 3) / 6

# The PAM4 FFE code must keep the worst eye this wide at 1e-6, the model row's limit. Heights
# within the model's rms noise of the highest are taken as equal, and the widest of them wins.
PAM4_WIDTH_FLOOR_UI = 0.25
PAM4_HEIGHT_BAND_V = NOISE_V

# Pulse extraction
SAMPLES_PER_UI = 32
PRE_CURSORS = 3
CURSORS = 14
REFERENCE_OHM = 100.0
LEAD_WORDS = 1
RUN_UI = 46
LONGEST_LATENCY = 20

# Far-end grid, fine enough that the jitter kernel spans several phases
EYE_SAMPLES_PER_UI = 256
FAR_CURSORS = 48

# The series resistance of the trace gives the channel a tail hundreds of UI long. It is
# below the noise in the statistical eye, but a waveform that starts from the operating point
# carries it.
HISTORY_UI = 512
FIT_FREQUENCIES = np.linspace(10e6, 40e9, 200)


class Waveform(NamedTuple):
    time: np.ndarray
    value: np.ndarray


@dataclass
class PulseResponse:
    """One transistor run at one FFE code and the single-bit responses taken from it.

    A wave is modelled as offset + sum_k (bits[k] - 1/2) * response(t - bit_times[k]), so a
    response is the full swing of one bit. ``response`` is the wave launched into the channel,
    (v + 100 ohm * i) / 2 at the pads, and ``pad_response`` the pad voltage itself. Bit k
    occupies bit_times[k] to bit_times[k] + ui at the pads. In a PAM4 run the LSB lanes carry
    the same bits as the MSB lanes, so a bit is symbol 3 or 0 and a response is the outer step.
    """

    code: int
    ui: float
    bits: np.ndarray
    bit_times: np.ndarray
    time: np.ndarray
    pad_v: np.ndarray
    launched_v: np.ndarray
    far_v: np.ndarray
    response_time: np.ndarray
    response: np.ndarray
    offset: float
    pad_response: np.ndarray
    pad_offset: float
    residual_v: float
    mode: str = "nrz"


class StatisticalEye(NamedTuple):
    height: float
    width: float
    best_phase: float
    left: float
    right: float
    phases: np.ndarray
    bathtub: np.ndarray


@dataclass
class ModelResult:
    corner: str
    eyes: dict
    choice: int
    committed: int
    model_eye_width_ui: float
    model_eye_height_mv: float
    pulses: dict
    fit: channel.ChannelFit
    cpu_s: float
    widths: dict = field(init=False)
    heights: dict = field(init=False)

    def __post_init__(self):
        self.widths = {code: eye.width for code, eye in self.eyes.items()}
        self.heights = {code: eye.height * 1e3 for code, eye in self.eyes.items()}


@dataclass
class Pam4ModelResult:
    corner: str
    eyes: dict
    choice: int
    pulses: dict
    fit: channel.ChannelFit
    cpu_s: float


# Pattern

def pulse_pattern():
    """A PRBS7 word, then an isolated 1 and an isolated 0 between runs of six or more.

    The lanes hold their last word after the pattern, so the stream goes on repeating 11101111
    and the isolated 0 gets seven ones after it.
    """
    lead = prbs.prbs7(8 * LEAD_WORDS)
    stretch = [0] * 6 + [1] + [0] * 6 + [1] * 6 + [0] + [1] * 4
    return np.concatenate([lead, stretch]).astype(np.uint8)


def extended_bit(bits, index):
    """Bit at any index, as the serializer sends it before and after the sent bits.

    The lanes hold word 0 until the first launch and the serializer repeats it once the clocks
    run, one word before bit 0. Before that the pads rest at the operating point, which holds
    bit 0. After the last word the lanes hold it.
    """
    if index < -8:
        return bits[0]
    if index < 0:
        return bits[index % 8]
    if index >= bits.size:
        return bits[bits.size - 8 + (index - bits.size) % 8]
    return bits[index]


def symbols(bits, first, count):
    return np.array([extended_bit(bits, k) for k in range(first, first + count)], dtype=float) - 0.5


# Deck

def pulse_deck(setup, bits, settings, stop, lsb_bits=None):
    title = f"Larix {'PAM4 ' if lsb_bits is not None else ''}pulse run, FFE code {settings['ffe']}"
    return f"""{deck_head(setup, title, [*DRIVER_FILES, *CHANNEL])}
{driver(setup, bits, settings, lsb_bits=lsb_bits)}
* pad currents into the channel
Vsensep padp nearp 0
Vsensen padn nearn 0
Xchannel nearp nearn farp farn 0 package_channel
Xreceiver farp farn 0 receiver_input

.control
tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p
let vpad = v(padp) - v(padn)
let ipad = (i(vsensep) - i(vsensen)) / 2
let vfar = v(farp) - v(farn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulse.dat vpad ipad vfar
echo "larix run complete"
.endc
.end
"""


cpu_seconds = spice.cpu_seconds


# Extraction

def latency(time, wave, bits, first_bit, ui, longest=LONGEST_LATENCY):
    """Delay from the bit clock to the wave, where the wave best matches the sent bits."""
    per_ui = SAMPLES_PER_UI
    count = int((time[-1] - first_bit) / ui) - longest
    if count < 24:
        raise ValueError(f"run of {count + longest} UI is too short to find a latency up to {longest} UI")
    grid = first_bit + ui * np.arange((count + longest) * per_ui) / per_ui
    sampled = np.interp(grid, time, wave)
    sampled -= sampled.mean()
    sent = np.repeat(symbols(bits, 0, count), per_ui)
    score = [np.dot(sampled[shift:shift + sent.size], sent) for shift in range(longest * per_ui)]
    best = int(np.argmax(score))
    if score[best] <= 0:
        raise ValueError("the wave does not follow the sent bits at any latency")
    return best * ui / per_ui


def single_bit_response(time, wave, bits, first_bit, ui, start, stop, window_start,
                        cursors=CURSORS, per_ui=SAMPLES_PER_UI):
    """Least-squares single-bit response of wave to bits sent at first_bit + k * ui.

    wave(first_bit + window_start + (n + m / per_ui) * ui) = offset + sum_j a[n - j] * p[j, m]
    with a = bit - 1/2, solved for each phase m over every UI from start to stop.
    Returns (response time from the bit clock, response, offset, rms residual).
    """
    time, wave = waveform.check_trace(time, wave, "wave")
    bits = np.asarray(bits)
    first_row = int(math.ceil((start - first_bit - window_start) / ui))
    last_row = int(math.floor((stop - first_bit - window_start) / ui)) - 1
    rows = last_row - first_row + 1
    if rows < 2 * (cursors + 1):
        raise ValueError(f"{rows} UI of wave are too few to fit {cursors} cursors")
    if first_bit + window_start + first_row * ui < time[0] or \
            first_bit + window_start + (last_row + 1) * ui > time[-1]:
        raise ValueError("fit window runs outside the wave")

    # Toeplitz matrix of symbols, one row a UI, one column a cursor
    matrix = np.empty((rows, cursors + 1))
    for j in range(cursors):
        matrix[:, j] = symbols(bits, first_row - j, rows)
    matrix[:, cursors] = 1.0
    if np.linalg.matrix_rank(matrix) < cursors + 1:
        raise ValueError("the bits do not determine every cursor")

    response = np.empty((cursors, per_ui))
    offsets, residuals = [], []
    for m in range(per_ui):
        instants = first_bit + window_start + (first_row + np.arange(rows) + m / per_ui) * ui
        samples = np.interp(instants, time, wave)
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        response[:, m] = solution[:cursors]
        offsets.append(solution[cursors])
        residuals.append(samples - matrix @ solution)
    offset = float(np.mean(offsets))
    residual = float(np.sqrt(np.mean(np.square(residuals))))
    response_time = window_start + ui * np.arange(cursors * per_ui) / per_ui
    return response_time, response.reshape(-1), offset, residual


def step_response(response, per_ui):
    """s(t) = sum over i >= 0 of p(t - i * ui)."""
    step = np.array(response, dtype=float)
    for shift in range(per_ui, step.size, per_ui):
        step[shift:] += response[:-shift]
    return step


def half_step_time(response_time, response, per_ui):
    """Time at which the single-bit step first reaches half its final value."""
    step = step_response(response, per_ui)
    final = step[-per_ui:].mean()
    if not final > 0:
        raise ValueError("the step response settles at or below zero, so the pulse is inverted or missing")
    above = np.flatnonzero(step >= 0.5 * final)
    if above.size == 0 or above[0] == 0:
        raise ValueError("the step response starts above half its final value")
    k = above[0]
    fraction = (0.5 * final - step[k - 1]) / (step[k] - step[k - 1])
    return float(response_time[k - 1] + fraction * (response_time[k] - response_time[k - 1]))


def extract_pulse(code, bits, time, vpad, ipad, vfar, ui=UI, first_bit=FIRST_PHASE):
    """Single-bit responses and bit timing of one pulse run."""
    launched = 0.5 * (vpad + REFERENCE_OHM * ipad)  # incident wave into 100 ohm
    delay = latency(time, vpad, bits, first_bit, ui)
    window_start = max(0.0, delay - PRE_CURSORS * ui)

    # Rows start when bit 0 reaches the pads, after the start-up of the clocks has passed
    start = first_bit + delay
    stop = time[-1]
    response_time, response, offset, residual = single_bit_response(
        time, launched, bits, first_bit, ui, start, stop, window_start)
    _, pad_response, pad_offset, _ = single_bit_response(
        time, vpad, bits, first_bit, ui, start, stop, window_start)

    # Times from the start of each bit at the pads
    begin = half_step_time(response_time, pad_response, SAMPLES_PER_UI)
    bit_times = first_bit + begin + ui * np.arange(bits.size)
    return PulseResponse(
        code=code, ui=ui, bits=np.asarray(bits, dtype=np.uint8), bit_times=bit_times,
        time=time, pad_v=vpad, launched_v=launched, far_v=vfar, response_time=response_time - begin, response=response,
        offset=offset, pad_response=pad_response, pad_offset=pad_offset, residual_v=residual)


# Transistor runs

def run_pulse(setup, folder, settings, code, mode="nrz"):
    """One pulse run at an FFE code, in NRZ or, with the LSB lanes on the MSB bits, in PAM4 drive."""
    folder = Path(folder)
    if mode not in codes.MODES:
        raise ValueError(f"mode {mode!r} is none of {', '.join(codes.MODES)}")
    pam4_drive = mode == "pam4"
    settings = dict(settings, ffe=int(code), mode=codes.MODES[mode])
    codes.check(settings)
    bits = pulse_pattern()
    stop = FIRST_PHASE + RUN_UI * UI
    deck = folder / "pulse.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(pulse_deck(setup, bits, settings, stop, lsb_bits=bits if pam4_drive else None))
    spice.run(deck, folder)
    data = waveform.read_wrdata(folder / "pulse.dat", ["vpad", "ipad", "vfar"])
    pulse = extract_pulse(int(code), bits, data["time"], data["vpad"], data["ipad"], data["vfar"])
    pulse.mode = mode
    return pulse


def run_pulses(setup, folder, settings, codes=range(8), workers=4, mode="nrz"):
    """One transistor run a code, each in its own folder, at most workers at once."""
    folder = Path(folder)
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no FFE codes to run")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a positive integer, got {workers!r}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {code: pool.submit(run_pulse, setup, folder / f"ffe{code}", settings, code, mode) for code in codes}
        return {code: job.result() for code, job in jobs.items()}


# Segments of the PAM4 drive

# Which lanes carry the pulse pattern in each run; the others hold 0, so "msb" sends levels 0
# and 2, "lsb" levels 0 and 1 and "both" levels 0 and 3.
SEGMENT_LANES = {"msb": (True, False), "lsb": (False, True), "both": (True, True)}


class SegmentFigures(NamedTuple):
    superposition_error_pct: float
    skew_s: float
    peaks_v: dict


def run_segment_pulse(setup, folder, settings, segment):
    """One pulse run in PAM4 drive with the pattern on the MSB lanes, the LSB lanes or both."""
    folder = Path(folder)
    settings = dict(settings, mode=codes.MODES["pam4"])
    codes.check(settings)
    bits = pulse_pattern()
    quiet = np.zeros_like(bits)
    msb, lsb = SEGMENT_LANES[segment]
    stop = FIRST_PHASE + RUN_UI * UI
    deck = folder / "pulse.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(pulse_deck(setup, bits if msb else quiet, settings, stop, lsb_bits=bits if lsb else quiet))
    spice.run(deck, folder)
    data = waveform.read_wrdata(folder / "pulse.dat", ["vpad", "ipad", "vfar"])
    pulse = extract_pulse(int(settings["ffe"]), bits, data["time"], data["vpad"], data["ipad"], data["vfar"])
    pulse.mode = "pam4"
    return pulse


def run_segment_pulses(setup, folder, settings, workers=3):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {segment: pool.submit(run_segment_pulse, setup, Path(folder) / segment, settings, segment)
                for segment in SEGMENT_LANES}
        return {segment: job.result() for segment, job in jobs.items()}


def absolute_response(pulse):
    """Response against time from the first bit's clock, so that runs can be laid on one axis."""
    return pulse.response_time + (pulse.bit_times[0] - FIRST_PHASE), pulse.response


def segment_figures(pulses):
    """Superposition error of the two segments at the peak of the MSB's incident response,
    (MSB + LSB) / both - 1, and the skew of the LSB's pad step after the MSB's."""
    time, msb = absolute_response(pulses["msb"])
    peak = int(np.argmax(msb))
    instant = time[peak]
    values = {"msb": float(msb[peak])}
    for segment in ("lsb", "both"):
        other_time, other = absolute_response(pulses[segment])
        if not other_time[0] <= instant <= other_time[-1]:
            raise ValueError(f"the {segment} response does not cover the MSB's peak")
        values[segment] = float(np.interp(instant, other_time, other))
    if not values["both"] > 0:
        raise ValueError("the response of both segments is not positive at the MSB's peak")
    error = (values["msb"] + values["lsb"]) / values["both"] - 1.0
    skew = float(pulses["lsb"].bit_times[0] - pulses["msb"].bit_times[0])
    return SegmentFigures(100.0 * error, skew, values)


# Channel

def corner_cfac(setup):
    match = re.search(r"^\s*\.param\b.*\bcfac\s*=\s*([-+0-9.eE]+)", setup.header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the corner header sets no cfac")
    return float(match.group(1))


def channel_fit(cfac):
    """Vector fit of the channel's SDD21 with its pads at the corner's capacitance."""
    sdd21 = channel.sdd21_ladder(FIT_FREQUENCIES, pads=channel.PAD_CAPACITANCE * cfac)
    return channel.fit_channel(FIT_FREQUENCIES, sdd21)


def far_end(pulse, fit, per_ui=EYE_SAMPLES_PER_UI, cursors=FAR_CURSORS):
    """Far-end single-bit response into 100 ohm, launched wave times SDD21, and the far-end offset."""
    ui = pulse.ui
    step = ui / per_ui
    start = pulse.response_time[0]
    length = cursors * per_ui

    # Linear interpolation onto the fine grid, then the fit's response by FFT
    fine = start + step * np.arange(length)
    launched = np.interp(fine, pulse.response_time, pulse.response, right=0.0)
    points = 1 << int(math.ceil(math.log2(8 * length)))
    freq = np.fft.rfftfreq(points, step)
    far = np.fft.irfft(np.fft.rfft(launched, points) * channel.evaluate_fit(fit, freq), points)[:length]
    offset = pulse.offset * float(np.real(channel.evaluate_fit(fit, [0.0])[0]))
    return Waveform(fine, far), offset


# Statistical eye

def characteristic_function(cursors, noise_v, freq):
    """E[exp(-j 2 pi f x)] of x = sum_j a_j c_j + noise, a_j = +-1/2: prod_j cos(pi f c_j) * exp(-2 (pi f sigma)^2)."""
    result = np.exp(-2 * (np.pi * freq * noise_v) ** 2) * np.ones((cursors.shape[0], 1))
    for column in cursors.T:
        result *= np.cos(np.pi * column[:, None] * freq[None, :])
    return result


def _check_eye_inputs(far_pulse, ui, jitter_ui, noise_v, rate, offset):
    """Validated inputs of a statistical eye and the far-end pulse's samples a UI."""
    time, value = waveform.check_trace(far_pulse.time, far_pulse.value, "far-end pulse")
    ui = measure._positive(ui, "ui")
    noise_v = measure._positive(noise_v, "noise_v")
    rate = measure._positive(rate, "error ratio")
    offset = measure._finite(offset, "offset")
    jitter_ui = measure._finite(jitter_ui, "jitter_ui")
    if jitter_ui < 0 or rate >= 0.5:
        raise ValueError("jitter must not be negative and the error ratio must be under 0.5")
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    if per_ui < 16 or abs(per_ui * step - ui) > 1e-6 * ui or np.ptp(np.diff(time)) > 1e-6 * step:
        raise ValueError("the far-end pulse must lie on a uniform grid of at least 16 samples a UI")
    if not value.max() > 0:
        raise ValueError("the far-end pulse has no positive peak")
    return value, per_ui, noise_v, rate, offset, jitter_ui


def cursor_samples(value, per_ui, reach):
    """Main cursor and ISI cursors at every phase within one UI of the peak and reach beyond it."""
    peak = int(np.argmax(value))
    shifts = np.arange(-per_ui - reach, per_ui + reach + 1)
    before = (peak + per_ui + reach) // per_ui + 1
    after = (value.size - peak + per_ui + reach) // per_ui + 1
    padded = np.concatenate([np.zeros((before + 1) * per_ui), value, np.zeros((after + 1) * per_ui)])
    index = (before + 1) * per_ui + peak + shifts[:, None] + per_ui * np.arange(-before, after + 1)[None, :]
    samples = padded[index]
    return samples[:, before], np.delete(samples, before, axis=1)


def isi_distribution(isi, noise_v, characteristic):
    """CDF of ISI and noise at each phase on a grid x, from the characteristic function of the
    symbols, and the largest reach of the ISI and noise."""
    dv = noise_v / 10
    span = np.abs(isi).sum(axis=1).max() / 2 + 12 * noise_v
    bins = 1 << int(math.ceil(math.log2(2 * span / dv)))
    # bin i holds the mass from x[i] - dv/2 to x[i] + dv/2, so its CDF is placed at the upper end
    x = dv * (np.arange(bins) - bins // 2) + dv / 2
    freq = np.fft.fftfreq(bins, dv)
    cdf = np.empty((isi.shape[0], bins))
    for chunk in range(0, isi.shape[0], 64):
        part = slice(chunk, chunk + 64)
        spectrum = characteristic(isi[part], noise_v, freq)
        pdf = np.fft.fftshift(np.real(np.fft.ifft(spectrum, axis=1)), axes=1)
        cdf[part] = np.cumsum(np.clip(pdf, 0, None), axis=1)
    cdf /= cdf[:, -1:]
    return x, cdf, span


def mix_jitter(error, jitter_ui, per_ui, reach):
    """Error against phase and voltage averaged over the Gaussian jitter, rows -1 to 1 UI."""
    weights = jitter_weights(jitter_ui * per_ui, reach)
    mixed = np.zeros((2 * per_ui + 1, error.shape[1]))
    for k, weight in zip(range(-reach, reach + 1), weights):
        mixed += weight * error[reach + k:reach + k + 2 * per_ui + 1]
    return mixed


def statistical_eye(far_pulse, ui, jitter_ui=JITTER_UI, noise_v=NOISE_V, ber=TARGET_BER, offset=0.0):
    """Eye of far_pulse at the BER ber, with Gaussian jitter (UI rms) and noise (V rms).

    BER(phase, v) = 1/2 P(sample of a 1 < v) + 1/2 P(sample of a 0 > v), and the jitter moves
    the sampling instant of every cursor together. Phases are in UI from the pulse peak.
    """
    value, per_ui, noise_v, ber, offset, jitter_ui = _check_eye_inputs(far_pulse, ui, jitter_ui, noise_v, ber,
                                                                        offset)
    reach = int(math.ceil(9 * jitter_ui * per_ui))
    main, isi = cursor_samples(value, per_ui, reach)
    x, cdf, span = isi_distribution(isi, noise_v, characteristic_function)
    dv = noise_v / 10

    # BER without jitter on a voltage grid, then mixed over the jitter
    reach_v = main.max() / 2 + abs(offset) + span
    volts = dv * np.arange(-int(reach_v / dv), int(reach_v / dv) + 1)
    error = np.empty((main.size, volts.size))
    for row in range(main.size):
        ones = np.interp(volts - main[row] / 2 - offset, x, cdf[row], left=0.0, right=1.0)
        zeros = np.interp(-volts - main[row] / 2 + offset, x, cdf[row], left=0.0, right=1.0)
        error[row] = 0.5 * (ones + zeros)
    mixed = mix_jitter(error, jitter_ui, per_ui, reach)
    phases = np.arange(-per_ui, per_ui + 1) / per_ui

    # Height at the best phase, width at 0 V around it
    heights = np.array([open_span(volts, row, ber)[0] for row in mixed])
    best = middle_of_plateau(heights)
    bathtub = np.array([np.interp(0.0, volts, row) for row in mixed])
    width, left, right = open_span(phases, bathtub, ber, around=best)
    if heights[best] > 0 and (left <= phases[0] or right >= phases[-1]):
        raise ValueError("the eye reaches the edge of its 2 UI window")
    return StatisticalEye(float(heights[best]), float(width), float(phases[best]), float(left), float(right),
                          phases, bathtub)


def jitter_weights(sigma, reach):
    """Weights of phase shifts -reach..reach for Gaussian jitter of sigma samples, BER linear between phases."""
    if sigma == 0:
        weights = np.zeros(2 * reach + 1)
        weights[reach] = 1.0
        return weights
    offsets = np.linspace(-reach, reach, 400 * reach + 1)
    density = np.exp(-0.5 * (offsets / sigma) ** 2)
    weights = np.zeros(2 * reach + 1)
    lower = np.clip(np.floor(offsets).astype(int), -reach, reach - 1)
    fraction = offsets - lower
    np.add.at(weights, lower + reach, density * (1 - fraction))
    np.add.at(weights, lower + reach + 1, density * fraction)
    return weights / weights.sum()


def middle_of_plateau(values, tolerance=1e-6):
    """Index in the middle of the run of near-maximum values that holds the maximum."""
    peak = int(np.argmax(values))
    near = values >= values[peak] - tolerance
    low, high = peak, peak
    while low > 0 and near[low - 1]:
        low -= 1
    while high < values.size - 1 and near[high + 1]:
        high += 1
    return (low + high) // 2


def open_span(axis, error, ber, around=None):
    """Span of axis where error <= ber, in the run holding index around (else the lowest error).

    Edges are interpolated in log10 of the error. Returns (span, start, stop), zero when closed.
    """
    error = np.asarray(error, dtype=float)
    if around is None:
        around = int(np.argmin(error))
    if error[around] > ber:
        return 0.0, math.nan, math.nan
    closed = np.flatnonzero(error > ber)
    lower, upper = closed[closed < around], closed[closed > around]
    low = lower[-1] + 1 if lower.size else 0
    high = upper[0] - 1 if upper.size else error.size - 1
    logs = np.log10(np.clip(error, 1e-300, None))
    target = math.log10(ber)

    def edge(inside, outside):
        if outside < 0 or outside >= error.size:
            return axis[inside]
        fraction = (target - logs[inside]) / (logs[outside] - logs[inside])
        return axis[inside] + fraction * (axis[outside] - axis[inside])

    start, stop = edge(low, low - 1), edge(high, high + 1)
    return float(stop - start), float(start), float(stop)


def rectangle_eye_known_answer(swing, jitter_ui=JITTER_UI, noise_v=NOISE_V, ber=TARGET_BER):
    """Width and height of a 1 UI rectangular pulse without ISI: only jitter and noise close it.

    An edge of the bathtub sits where 1/2 Q(x) = ber, because the neighbouring bit differs half
    the time, and the level where 1/2 Q(x) = ber, because each level carries half the bits.
    """
    x = -ndtri(2 * ber)
    return 1 - 2 * x * jitter_ui, swing - 2 * x * noise_v


# PAM4 statistical eye

class Pam4Eye(NamedTuple):
    height: float
    width: float
    sampling_phase: float
    thresholds: np.ndarray
    eyes: tuple


def pam4_characteristic_function(cursors, noise_v, freq):
    """As characteristic_function for symbols of -3, -1, 1 and 3 sixths: each cursor gives
    (cos(pi f c) + cos(pi f c / 3)) / 2."""
    result = np.exp(-2 * (np.pi * freq * noise_v) ** 2) * np.ones((cursors.shape[0], 1))
    for column in cursors.T:
        angle = np.pi * column[:, None] * freq[None, :]
        result *= 0.5 * (np.cos(angle) + np.cos(angle / 3))
    return result


def widest_open(axis, error, rate):
    """open_span of the widest run of axis where error <= rate."""
    best = (0.0, math.nan, math.nan)
    for first, last in measure._runs(np.asarray(error) <= rate):
        found = open_span(axis, error, rate, around=int(first))
        if found[0] > best[0]:
            best = found
    return best


def pam4_statistical_eye(far_pulse, ui, jitter_ui=JITTER_UI, noise_v=NOISE_V, ser=TARGET_SER, offset=0.0):
    """The three PAM4 eyes of far_pulse, an outer step, at the symbol error ratio ser.

    Eye k parts the symbols above level k from those at or below it. At a phase and a
    threshold v its error ratio is 1/4 of the sum over symbols s > k of P(sample of s < v) and
    over s <= k of P(sample of s > v). The heights are taken at each eye's own best phase. The
    thresholds sit midway between the mean levels at the phase where the worst height is
    largest, and each width is the widest run of phases open at its own threshold.
    """
    value, per_ui, noise_v, ser, offset, jitter_ui = _check_eye_inputs(far_pulse, ui, jitter_ui, noise_v, ser,
                                                                        offset)
    reach = int(math.ceil(9 * jitter_ui * per_ui))
    main, isi = cursor_samples(value, per_ui, reach)
    x, cdf, span = isi_distribution(isi, noise_v, pam4_characteristic_function)
    dv = noise_v / 10

    # Error of each eye without jitter, the ISI and noise being symmetric about zero
    reach_v = main.max() / 2 + abs(offset) + span
    volts = dv * np.arange(-int(reach_v / dv), int(reach_v / dv) + 1)
    error = np.zeros((3, main.size, volts.size))
    for row in range(main.size):
        levels = PAM4_WEIGHTS * main[row] + offset
        below = [np.interp(volts - level, x, cdf[row], left=0.0, right=1.0) for level in levels]
        above = [np.interp(level - volts, x, cdf[row], left=0.0, right=1.0) for level in levels]
        for k in range(3):
            error[k, row] = 0.25 * (sum(below[k + 1:]) + sum(above[:k + 1]))
    mixed = [mix_jitter(error[k], jitter_ui, per_ui, reach) for k in range(3)]
    phases = np.arange(-per_ui, per_ui + 1) / per_ui

    # Common sampling phase and the thresholds between the mean levels there
    heights = np.array([[open_span(volts, row, ser)[0] for row in eye] for eye in mixed])
    sampling = middle_of_plateau(heights.min(axis=0))
    middles = 0.5 * (PAM4_WEIGHTS[:-1] + PAM4_WEIGHTS[1:])
    thresholds = middles * main[reach + sampling] + offset

    eyes = []
    for k in range(3):
        best = middle_of_plateau(heights[k])
        bathtub = np.array([np.interp(thresholds[k], volts, row) for row in mixed[k]])
        width, left, right = widest_open(phases, bathtub, ser)
        if heights[k, best] > 0 and (left <= phases[0] or right >= phases[-1]):
            raise ValueError(f"PAM4 eye {k} reaches the edge of its 2 UI window")
        eyes.append(StatisticalEye(float(heights[k, best]), float(width), float(phases[best]), float(left),
                                   float(right), phases, bathtub))
    return Pam4Eye(min(eye.height for eye in eyes), min(eye.width for eye in eyes), float(phases[sampling]),
                   thresholds, tuple(eyes))


def pam4_rectangle_known_answer(swing, jitter_ui=JITTER_UI, noise_v=NOISE_V, ser=TARGET_SER):
    """Worst width and height of the PAM4 eyes of a 1 UI rectangular outer step without ISI.

    Each level carries a quarter of the symbols, so a height edge sits where 1/4 Q(x) = ser.
    A jittered edge samples the neighbour, which lies across the middle threshold half the
    time and across an outer one 3/8 of the time, so the middle eye is the narrowest, with
    its edges where 1/2 Q(x) = ser.
    """
    height = swing / 3 + 2 * ndtri(4 * ser) * noise_v
    width = 1 + 2 * ndtri(2 * ser) * jitter_ui
    return width, height


# Choice of the FFE code

def choose_ffe(eyes):
    """Widest eye at the BER, ties (to 1 mUI) to the larger height (to 0.1 mV), then to the lower code."""
    _check_eyes(eyes)
    return int(max(eyes, key=lambda code: (round(eyes[code].width, 3), round(eyes[code].height, 4), -code)))


def read_code_file(path=CODE_FILE):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no FFE choice at {path}")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    code = table.get("ffe")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 8:
        raise ValueError(f"{path} holds no FFE code from 0 to 7")
    return code


def write_code_file(corner, eyes, code, term, wiring, path=CODE_FILE):
    lines = [f"# Generated by {COMMAND} --corner {corner}; do not edit by hand.",
             f'corner = "{corner}"', f"ffe = {code}", f"term = {term}", f"driver_wiring = {wiring:g}",
             f"ber = {TARGET_BER:g}",
             f"jitter_ui = {JITTER_UI:g}", f"noise_v = {NOISE_V:g}", "", "[width_ui]"]
    lines += [f'"{k}" = {eyes[k].width:.4f}' for k in sorted(eyes)]
    lines += ["", "[height_mv]"]
    lines += [f'"{k}" = {eyes[k].height * 1e3:.2f}' for k in sorted(eyes)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _check_eyes(eyes):
    if not eyes:
        raise ValueError("no eyes to choose from")
    for code, eye in eyes.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 8:
            raise ValueError(f"FFE code {code!r} is not 0 to 7")
        if not (math.isfinite(eye.width) and math.isfinite(eye.height)) or eye.width < 0:
            raise ValueError(f"eye of code {code} has no valid width and height")


def choose_pam4_ffe(eyes, floor_ui=PAM4_WIDTH_FLOOR_UI, band_v=PAM4_HEIGHT_BAND_V):
    """Widest worst eye among the codes whose worst height lies within band_v of the highest.

    Only codes whose worst eye is floor_ui wide or more take part, unless none is. Heights
    count to 0.1 mV and widths to 1 mUI, and ties go to the higher eye, then to the lower code.
    """
    _check_eyes(eyes)
    heights = {code: round(eye.height, 4) for code, eye in eyes.items()}
    widths = {code: round(eye.width, 3) for code, eye in eyes.items()}
    wide = [code for code in eyes if widths[code] >= floor_ui] or list(eyes)
    top = max(heights[code] for code in wide)
    near = [code for code in wide if heights[code] >= round(top - band_v, 4)]
    return int(max(near, key=lambda code: (widths[code], heights[code], -code)))


def read_pam4_code_file(path=PAM4_CODE_FILE):
    return read_code_file(path)


def read_pam4_trim(path=PAM4_CODE_FILE):
    """The trim code that the PAM4 choice ran at, the register's reset code."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no PAM4 FFE choice at {path}")
    with open(path, "rb") as handle:
        trim = tomllib.load(handle).get("trim")
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim < 32:
        raise ValueError(f"{path} holds no trim code from 0 to 31")
    return trim


def write_pam4_code_file(corner, eyes, code, term, trim, wiring, path=PAM4_CODE_FILE):
    lines = [f"# Generated by {PAM4_COMMAND} --corner {corner}; do not edit by hand.",
             f'corner = "{corner}"', f"ffe = {code}", f"term = {term}", f"trim = {trim}",
             f"driver_wiring = {wiring:g}", f"ser = {TARGET_SER:g}", f"jitter_ui = {JITTER_UI:g}",
             f"noise_v = {NOISE_V:g}", f"width_floor_ui = {PAM4_WIDTH_FLOOR_UI:g}",
             f"height_band_mv = {PAM4_HEIGHT_BAND_V * 1e3:g}", "", "[width_ui]"]
    lines += [f'"{k}" = {eyes[k].width:.4f}' for k in sorted(eyes)]
    lines += ["", "[height_mv]"]
    lines += [f'"{k}" = {eyes[k].height * 1e3:.2f}' for k in sorted(eyes)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# Eye of the lane's own bits

def lane_bits():
    """The bits that the lane bench sends."""
    total = LEAD_BITS + CHECKED_BITS + MAX_LATENCY + 8
    total += -total % 8
    return prbs.prbs7(total)


NRZ_WEIGHTS = (-0.5, 0.5)


def superpose(far, offset, ui, bits, count, weights=NRZ_WEIGHTS):
    """offset + sum_k w(b_k) far(t - k ui) for k below count, from the operating point on.

    w is (b_k - 1/2) for bits and PAM4_WEIGHTS for symbols. Time is from the start of bit 0 at
    the pads.
    """
    step = far.time[1] - far.time[0]
    per_ui = int(round(ui / step))
    first = -HISTORY_UI
    wave = np.full((count - first) * per_ui + far.value.size, offset)
    for k in range(first, count):
        start = (k - first) * per_ui
        wave[start:start + far.value.size] += weights[extended_bit(bits, k)] * far.value
    keep = slice(HISTORY_UI * per_ui, (count - first) * per_ui)
    time = far.time[0] + ui * (first + np.arange(wave.size) / per_ui)
    return Waveform(time[keep], wave[keep])


def prbs_eye(pulse, fit, bits, lead=LEAD_BITS, count=CHECKED_BITS):
    """Far-end eye of bits by superposition, jitter and noise off, measured by measure.eye over bits lead to lead + count."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < lead + count + 4:
        raise ValueError(f"{bits.size} bits are too few for a lead-in of {lead} and {count} checked bits")
    far, offset = far_end(pulse, fit, cursors=HISTORY_UI)
    wave = superpose(far, offset, pulse.ui, bits, bits.size)
    centre = far.time[int(np.argmax(far.value))] + lead * pulse.ui
    sent = bits[lead:lead + count]
    result = measure.eye(wave.time, wave.value, pulse.ui, centre, sent)
    if result.width > 0:
        centre += 0.5 * (result.left + result.right) * pulse.ui
        result = measure.eye(wave.time, wave.value, pulse.ui, centre, sent)
    return result, wave, centre


def superposed_far(pulse, fit):
    """Far-end wave of the pulse run's own bits by superposition, at the run's time points."""
    far, offset = far_end(pulse, fit, cursors=HISTORY_UI)
    count = int(math.ceil((pulse.time[-1] - pulse.bit_times[0]) / pulse.ui)) + 1
    wave = superpose(far, offset, pulse.ui, pulse.bits, count)
    return np.interp(pulse.time - pulse.bit_times[0], wave.time, wave.value)


def lane_agreement(setup, folder, settings, height_mv, width_ui, workers=1, pulse=None):
    """Model eye of the lane's own bits at the lane's codes, against the transistor eye."""
    code = settings["ffe"]
    if pulse is None:
        pulse = run_pulses(setup, folder, settings, [code], workers)[code]
    fit = channel_fit(corner_cfac(setup))
    result, _, _ = prbs_eye(pulse, fit, lane_bits())
    late = pulse.time > pulse.bit_times[0] + 4 * pulse.ui
    difference = superposed_far(pulse, fit)[late] - pulse.far_v[late]
    return {
        "model_height_mv": result.height * 1e3,
        "model_width_ui": result.width,
        "model_height_error_pct": error_pct(result.height * 1e3, height_mv),
        "model_width_error_pct": error_pct(result.width, width_ui),
        "pulse_residual_mv": pulse.residual_v * 1e3,
        "far_superposition_rms_mv": float(np.sqrt(np.mean(difference ** 2))) * 1e3,
    }


def error_pct(model, transistor):
    """|model - transistor| / transistor in %."""
    transistor = measure._positive(transistor, "transistor figure")
    return abs(measure._finite(model, "model figure") - transistor) / transistor * 100


def pam4_prbs_eye(pulse, fit, symbols, first, count):
    """The PAM4 bench's symbols by superposition of the outer-step pulse, jitter and noise off,
    sampled, sliced and measured by larix.pam4 as the bench measures the transistor far end.

    Time is from the start of symbol 0 at the pads, so the latency search starts at the
    start of symbol first there. Returns the eyes, the symbol errors, the wave and the centre
    of the first checked symbol.
    """
    symbols = pam4._symbols(symbols, "symbols")
    first = int(first)
    count = measure._count(count, "count")
    if first < 0 or first + count > symbols.size:
        raise ValueError(f"symbols {first} to {first + count - 1} are not all among the {symbols.size} sent")
    if pulse.mode != "pam4":
        raise ValueError(f"the pulse of FFE code {pulse.code} was run in NRZ, not in PAM4 drive")
    far, offset = far_end(pulse, fit, cursors=HISTORY_UI)

    # The lanes hold their last word after the stream, so the latency search can run past its end
    wave = superpose(far, offset, pulse.ui, symbols, symbols.size + MAX_LATENCY, weights=PAM4_WEIGHTS)
    start = first * pulse.ui
    sent = symbols[first:first + count]
    errors, latency_ui = pam4.best_sampling(wave.time, wave.value, pulse.ui, start, sent, MAX_LATENCY)
    center = start + latency_ui * pulse.ui
    samples = pam4.recover(wave.time, wave.value, pulse.ui, center, count)
    levels = pam4.mean_levels(samples, sent)
    found = pam4.eyes(wave.time, wave.value, pulse.ui, center, sent, levels)
    return found, errors, wave, center


def pam4_agreement(setup, folder, settings, symbols, first, count, height_mv, width_ui, pulse=None):
    """Model eye of the PAM4 bench's own symbols at the bench's codes, against the transistor eye."""
    if pulse is None:
        code = settings["ffe"]
        pulse = run_pulses(setup, folder, settings, [code], 1, "pam4")[code]
    fit = channel_fit(corner_cfac(setup))
    found, errors, _, _ = pam4_prbs_eye(pulse, fit, symbols, first, count)
    return {
        "model_height_mv": found.height * 1e3,
        "model_width_ui": found.width,
        "model_height_error_pct": error_pct(found.height * 1e3, height_mv),
        "model_width_error_pct": error_pct(found.width, width_ui),
        "model_symbol_errors": errors,
        "model_pulse_residual_mv": pulse.residual_v * 1e3,
    }


# Whole evaluation

def evaluate(setup, folder, settings, workers=4, codes=range(8), pulses=None):
    """Eyes of every code run, the choice, and the eye at the committed code. Pulses already run may be given."""
    started = cpu_seconds()
    if pulses is None:
        pulses = run_pulses(setup, folder, settings, codes, workers)
    fit = channel_fit(corner_cfac(setup))
    eyes = {}
    for code, pulse in pulses.items():
        far, offset = far_end(pulse, fit)
        eyes[code] = statistical_eye(far, pulse.ui, offset=offset)
    choice = choose_ffe(eyes)
    committed = read_code_file() if CODE_FILE.is_file() else choice
    if committed not in eyes:
        raise ValueError(f"committed FFE code {committed} was not run")
    cpu = cpu_seconds() - started
    return ModelResult(setup.corner, eyes, choice, committed, eyes[committed].width,
                       eyes[committed].height * 1e3, pulses, fit, cpu)


def evaluate_pam4(setup, folder, settings, workers=4, codes=range(8), pulses=None, fit=None):
    """PAM4 eyes of every code run in PAM4 drive and the code they choose. Pulses already run
    and the corner's channel fit may be given."""
    started = cpu_seconds()
    if pulses is None:
        pulses = run_pulses(setup, folder, settings, codes, workers, "pam4")
    for code, pulse in pulses.items():
        if pulse.mode != "pam4":
            raise ValueError(f"the pulse of FFE code {code} was run in {pulse.mode}, not in PAM4 drive")
    if fit is None:
        fit = channel_fit(corner_cfac(setup))
    eyes = {}
    for code, pulse in pulses.items():
        far, offset = far_end(pulse, fit)
        eyes[code] = pam4_statistical_eye(far, pulse.ui, offset=offset)
    return Pam4ModelResult(setup.corner, eyes, choose_pam4_ffe(eyes), pulses, fit, cpu_seconds() - started)


def plot_bathtub(result, code, path, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # The distributions come from an FFT, so rates under about 1e-15 are round-off
    floor = 1e-15
    eye = result.eyes[code]
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    label = "other codes"
    for other, other_eye in sorted(result.eyes.items()):
        if other != code:
            axes.semilogy(other_eye.phases - other_eye.best_phase, np.clip(other_eye.bathtub, floor, 1),
                          color="grey", linewidth=0.5, alpha=0.6, label=label)
            label = None
    axes.semilogy(eye.phases - eye.best_phase, np.clip(eye.bathtub, floor, 1), color="tab:blue", linewidth=1.5,
                  label=f"FFE code {code}, width {eye.width:.3f} UI, height {eye.height * 1e3:.1f} mV")
    axes.axhline(TARGET_BER, color="tab:red", linewidth=0.8, linestyle="--")
    return finish_bathtub(figure, axes, floor, "sampling phase from the eye centre (UI)", "BER at 0 V, model estimate",
                          title, path)


def finish_bathtub(figure, axes, floor, xlabel, ylabel, title, path):
    axes.set_ylim(floor, 1)
    axes.set_xlim(-0.75, 0.75)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    return Path(path)


def plot_pam4_bathtub(result, code, path, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    floor = 1e-15
    found = result.eyes[code]
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    # the outer eyes of a linear model are mirror images, so the upper one is dashed over the lower
    styles = (("lower", "tab:green", "-"), ("middle", "tab:blue", "-"), ("upper", "tab:orange", "--"))
    for (name, colour, line), eye in zip(styles, found.eyes):
        axes.semilogy(eye.phases - found.sampling_phase, np.clip(eye.bathtub, floor, 1), color=colour,
                      linestyle=line, linewidth=1.2,
                      label=f"{name} eye, width {eye.width:.3f} UI, height {eye.height * 1e3:.1f} mV")
    axes.axhline(TARGET_SER, color="tab:red", linewidth=0.8, linestyle="--")
    return finish_bathtub(figure, axes, floor, "sampling phase from the common sampling instant (UI)",
                          "SER at each eye's threshold, model estimate", title, path)


def choose_pam4(args):
    setup = spice.Setup(args.corner, args.run)
    try:
        from larix import calibration

        _, found = calibration.calibrate(setup, setup.folder / "calibration")
        settings = dict(codes.defaults(), term=found.code)
        result = evaluate_pam4(setup, setup.folder / "pam4_pulses", settings, args.workers)
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"term_code = {found.code}")
    print(f"cal_fail = {int(found.cal_fail)}")
    print(f"trim_code = {settings['trim']}")
    write_pam4_code_file(args.corner, result.eyes, result.choice, found.code, settings["trim"], setup.wiring)
    for code in sorted(result.eyes):
        eye = result.eyes[code]
        print(f"pam4_width_ui_ffe{code} = {eye.width:.4f}")
        print(f"pam4_height_mv_ffe{code} = {eye.height * 1e3:.2f}")
        for index, part in enumerate(eye.eyes):
            print(f"pam4_eye{index}_width_ui_ffe{code} = {part.width:.4f}")
            print(f"pam4_eye{index}_height_mv_ffe{code} = {part.height * 1e3:.2f}")
        print(f"residual_mv_ffe{code} = {result.pulses[code].residual_v * 1e3:.3f}")
    print(f"pam4_ffe_choice = {result.choice}")
    print(f"model_cpu_s = {result.cpu_s:.1f}")
    if args.plot:
        title = (f"PAM4 bathtubs at SER 1e-6, FFE code {result.choice}\n{PAM4_COMMAND} --corner {args.corner} "
                 "(model estimate)")
        plot_pam4_bathtub(result, result.choice, args.plot, title)
    return 0


def print_segments(args):
    setup = spice.Setup(args.corner, args.run)
    try:
        from larix import calibration

        _, found = calibration.calibrate(setup, setup.folder / "calibration")
        settings = dict(codes.defaults(), term=found.code, ffe=read_pam4_code_file())
        found_figures = segment_figures(run_segment_pulses(setup, setup.folder / "segments", settings, args.workers))
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"term_code = {found.code}")
    print(f"superposition_error_pct = {found_figures.superposition_error_pct:.3f}")
    print(f"segment_skew_ps = {found_figures.skew_s * 1e12:.3f}")
    for segment, value in found_figures.peaks_v.items():
        print(f"{segment}_at_msb_peak_mv = {value * 1e3:.2f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistical-eye model of the lane")
    commands = parser.add_subparsers(dest="command", required=True)
    choose = commands.add_parser("choose", help="run the pulses, choose the FFE code and write it")
    choose.add_argument("--corner", default="ss")
    choose.add_argument("--run", required=True)
    choose.add_argument("--workers", type=int, default=2)
    choose.add_argument("--plot", help=f"bathtub plot to write, such as {PLOT_FILE.relative_to(ROOT)}")
    pam4_choose = commands.add_parser("choose-pam4", help="run the PAM4 pulses, choose the PAM4 FFE code and write it")
    pam4_choose.add_argument("--corner", default="ss")
    pam4_choose.add_argument("--run", required=True)
    pam4_choose.add_argument("--workers", type=int, default=2)
    pam4_choose.add_argument("--plot", help=f"bathtub plot to write, such as {PAM4_PLOT_FILE.relative_to(ROOT)}")
    segments = commands.add_parser("segments", help="PAM4 pulse runs of each segment, their skew and superposition")
    segments.add_argument("--corner", default="tt")
    segments.add_argument("--run", required=True)
    segments.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    if args.command == "choose-pam4":
        return choose_pam4(args)
    if args.command == "segments":
        return print_segments(args)

    setup = spice.Setup(args.corner, args.run)
    try:
        from larix import calibration

        # the pulses run on the termination code that calibration finds at this corner
        _, found = calibration.calibrate(setup, setup.folder / "calibration")
        settings = dict(codes.defaults(), term=found.code)
        result = evaluate(setup, setup.folder / "pulses", settings, args.workers)
    except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"term_code = {found.code}")
    print(f"cal_fail = {int(found.cal_fail)}")
    write_code_file(args.corner, result.eyes, result.choice, found.code, setup.wiring)
    for code in sorted(result.eyes):
        print(f"width_ui_ffe{code} = {result.widths[code]:.4f}")
        print(f"height_mv_ffe{code} = {result.heights[code]:.2f}")
        print(f"residual_mv_ffe{code} = {result.pulses[code].residual_v * 1e3:.3f}")
    print(f"ffe_choice = {result.choice}")
    print(f"model_eye_width_ui = {result.model_eye_width_ui:.4f}")
    print(f"model_eye_height_mv = {result.model_eye_height_mv:.2f}")
    print(f"model_cpu_s = {result.cpu_s:.1f}")
    if args.plot:
        title = f"Bathtub at 1e-12, {COMMAND} --corner {args.corner} (model estimate)"
        plot_bathtub(result, result.choice, args.plot, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
