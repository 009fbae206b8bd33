"""Measurements on simulated waveforms: bits, eye, energy, step, return loss, FFE, Rout, skew, steering and headroom."""

import math
from typing import NamedTuple

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from larix.prbs import prbs_period
from larix.waveform import check_trace


class Alignment(NamedTuple):
    latency: int
    errors: int


class Eye(NamedTuple):
    height: float
    width: float
    best_phase: float
    left: float
    right: float


class ReturnLoss(NamedTuple):
    db: float
    freq: float


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _inside(time, first, last, what):
    if first < time[0] or last > time[-1]:
        raise ValueError(
            f"{what} runs from {first:.6g} to {last:.6g} s, outside the waveform "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")


def window_mean(time, value, start, stop):
    """Time-weighted mean of a piecewise-linear waveform from start to stop."""
    if not stop > start:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    _inside(time, start, stop, "window")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(grid, time, value)
    return float(np.trapezoid(values, grid) / (stop - start))


# Bits

def samples_at(time, vdiff, ui, first_center, count):
    """vdiff at first_center + k*ui for k below count."""
    time, vdiff = check_trace(time, vdiff, "vdiff")
    ui = _positive(ui, "ui")
    first_center = _finite(first_center, "first_center")
    count = _count(count, "count")

    instants = first_center + ui * np.arange(count)
    _inside(time, instants[0], instants[-1], "sampling")
    return np.interp(instants, time, vdiff)


def recover_bits(time, vdiff, ui, first_center, count):
    """Slice vdiff at 0 V at first_center + k*ui for k below count (1 when above 0 V)."""
    return (samples_at(time, vdiff, ui, first_center, count) > 0).astype(np.uint8)


def sampling_center(time, vdiff, ui, start, stop):
    """First instant from start that lies half a UI from the mean 0 V crossing phase."""
    time, vdiff = check_trace(time, vdiff, "vdiff")
    ui = _positive(ui, "ui")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    _inside(time, start, stop, "window")

    keep = (time >= start) & (time <= stop)
    t, v = time[keep], vdiff[keep]
    edges = np.flatnonzero((v[:-1] > 0) != (v[1:] > 0))
    if edges.size < 4:
        raise ValueError(f"only {edges.size} crossings of 0 V between {start:g} and {stop:g} s")
    crossings = t[edges] - v[edges] * (t[edges + 1] - t[edges]) / (v[edges + 1] - v[edges])

    # Circular mean, because the crossings straddle the UI boundary
    angle = 2 * np.pi * (crossings - start) / ui
    sine, cosine = np.sin(angle).mean(), np.cos(angle).mean()
    if math.hypot(sine, cosine) < 0.5:
        raise ValueError("0 V crossings spread over the whole UI, so there is no eye to centre")
    mean = math.atan2(sine, cosine) / (2 * np.pi)
    offset = (mean + 0.5) % 1.0
    if offset > 1 - 1e-9:
        offset = 0.0
    return start + offset * ui


def compare_bits(sent, received):
    """Errors and bits checked between two bit arrays of equal length."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if sent.size != received.size:
        raise ValueError(f"sent has {sent.size} bits and received {received.size}")
    return int(np.count_nonzero(sent != received)), int(sent.size)


def align(sent, received, max_latency):
    """Latency (received[k + latency] is sent[k]) below max_latency with the fewest errors."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_latency = _count(max_latency, "max_latency")

    check_latencies(sent, prbs_period(sent), received.size, max_latency, "bits")
    windows = sliding_window_view(received, sent.size)[:max_latency]
    errors = np.count_nonzero(windows != sent, axis=1)
    best = int(errors.min())
    candidates = np.flatnonzero(errors == best)
    if best == 0 and candidates.size > 1:
        raise ValueError(f"latencies {candidates.tolist()} all match without error")
    return Alignment(int(candidates[0]), best)


def check_latencies(sent, period, received, max_latency, unit):
    """Refuse a search over latencies that is unfair or that a repeating pattern cannot decide.
    sent holds the sent bits or symbols, period is its PRBS period or None, and received is the
    count of received ones."""
    # Every sent one is checked at every latency, so the counts compare fairly
    if received < sent.size + max_latency - 1:
        raise ValueError(
            f"{received} received {unit} are too few to check {sent.size} sent {unit} at "
            f"latencies up to {max_latency - 1}")
    if period is not None and max_latency >= period:
        raise ValueError(
            f"sent {unit} are a PRBS of period {period}, so max_latency must be below {period}")
    for shift in range(1, min(max_latency, sent.size)):
        if np.array_equal(sent[shift:], sent[:-shift]):
            raise ValueError(
                f"sent {unit} repeat every {shift} {unit}, below max_latency {max_latency}")


def best_sampling(time, vdiff, ui, first_center, sent, max_latency, phases=64):
    """Fewest errors over sampling phases a UI, each at its own best latency, and the latency
    in UI of the middle of the longest run of phases that give them."""
    phases = _count(phases, "phases")
    found = []
    for phase in np.arange(phases) / phases:
        received = recover_bits(time, vdiff, ui, first_center + phase * ui, len(sent) + max_latency - 1)
        result = align(sent, received, max_latency)
        found.append((result.latency + phase, result.errors))
    return fewest_errors_middle(found, phases)


def fewest_errors_middle(found, phases):
    """The fewest errors of (offset in UI, errors) pairs taken at phases a UI, and the middle of
    the longest run of neighbouring offsets that give them. Runs join across the UI boundary,
    where the latency steps by one."""
    fewest = min(errors for _, errors in found)
    best = sorted(offset for offset, errors in found if errors == fewest)
    runs = [[best[0]]]
    for offset in best[1:]:
        if offset - runs[-1][-1] <= 1.5 / phases:
            runs[-1].append(offset)
        else:
            runs.append([offset])
    longest = max(runs, key=len)
    return fewest, float(0.5 * (longest[0] + longest[-1]))


# Eye

def _runs(flags):
    """Start and end index (inclusive) of every run of True."""
    padded = np.concatenate(([False], flags, [False])).astype(np.int8)
    change = np.diff(padded)
    return list(zip(np.flatnonzero(change == 1), np.flatnonzero(change == -1) - 1))


def _crossing_fraction(before, after):
    """Fraction of a step from before to after at which a linear segment crosses 0."""
    return before / (before - after)


def eye(time, vdiff, ui, first_center, bits, span=2.0, step=0.005, threshold=0.0):
    """Eye height (V) at the best phase, width (UI) at the threshold and the best phase (UI)."""
    time, vdiff = check_trace(time, vdiff, "vdiff")
    ui = _positive(ui, "ui")
    first_center = _finite(first_center, "first_center")
    bits = _bits(bits, "bits")
    span = _positive(span, "span")
    step = _positive(step, "step")
    threshold = _finite(threshold, "threshold")
    if not 1.0 < span <= 2.0:
        raise ValueError(f"span must be above 1 and at most 2 UI, got {span}")
    if step > 0.05:
        raise ValueError(f"phase step {step} UI is too coarse for a width")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("bits hold only ones or only zeros, so there is no eye")

    # Fold without wrapping: phases run span/2 UI either side of each centre and every
    # sample is classed by the bit of the centre it is taken from, so the waveform must
    # reach span/2 UI past the first and last centres.
    half = span / 2
    phases = np.linspace(-half, half, int(round(span / step)) + 1)
    centres = first_center + ui * np.arange(bits.size)
    _inside(time, centres[0] - half * ui, centres[-1] + half * ui, "eye window")
    samples = np.interp(centres[None, :] + ui * phases[:, None], time, vdiff)
    low_one = samples[:, ones].min(axis=1)
    high_zero = samples[:, ~ones].max(axis=1)

    # Best phase, taken mid-plateau when several phases tie
    height = low_one - high_zero
    peak = int(np.argmax(height))
    level = height[peak] - 1e-9
    for first, last in _runs(height >= level):
        if first <= peak <= last:
            best = 0.5 * (phases[first] + phases[last])
            break

    # Widest open run, edges interpolated to the threshold crossing
    margin = np.minimum(low_one - threshold, threshold - high_zero)
    runs = _runs(margin > 0)
    width, left, right = 0.0, math.nan, math.nan
    for first, last in runs:
        if first == 0 or last == phases.size - 1:
            raise ValueError(
                "eye is open at the edge of its window, so first_center is off the eye centre "
                f"(best phase {best:+.3f} UI)")
        start = phases[first - 1] + _crossing_fraction(margin[first - 1], margin[first]) * \
            (phases[first] - phases[first - 1])
        stop = phases[last] + _crossing_fraction(margin[last], margin[last + 1]) * \
            (phases[last + 1] - phases[last])
        if stop - start > width:
            width, left, right = stop - start, start, stop
    return Eye(float(height[peak]), float(width), float(best), float(left), float(right))


# Energy

def energy_pj_per_bit(time, currents_by_block, volts_by_block, start, stop, bit_rate):
    """Mean supply power from start to stop over the bit rate, in pJ/bit, by block and total."""
    time = np.asarray(time, dtype=float)
    bit_rate = _positive(bit_rate, "bit_rate")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not currents_by_block:
        raise ValueError("no blocks given")
    if set(currents_by_block) != set(volts_by_block):
        raise ValueError(
            f"blocks differ between currents {sorted(currents_by_block)} "
            f"and volts {sorted(volts_by_block)}")
    if "total" in currents_by_block:
        raise ValueError("'total' is reserved for the sum of the blocks")

    result = {}
    for block, current in currents_by_block.items():
        time, current = check_trace(time, current, f"current of {block}")
        volts = np.asarray(volts_by_block[block], dtype=float)
        if volts.ndim == 0:
            volts = np.full_like(current, float(volts))
        time, volts = check_trace(time, volts, f"voltage of {block}")

        # ngspice gives a source's current into its + terminal, so a supply that delivers
        # power reads negative and the block draws -v*i. A positive mean means a sign slip.
        power = window_mean(time, -volts * current, start, stop)
        if power <= 0:
            raise ValueError(
                f"block {block} draws {power:.4g} W: a supply that delivers power must read "
                "a negative ngspice current")
        result[block] = power / bit_rate * 1e12
    result["total"] = sum(result.values())
    return result


# Step

def _normalised_step(time, v, initial_window, final_window):
    """Step from the end of the initial window on, scaled to run from 0 to 1."""
    time, v = check_trace(time, v, "step")

    # Levels are time-weighted means, by default over the first and last tenth
    span = time[-1] - time[0]
    if initial_window is None:
        initial_window = (time[0], time[0] + 0.1 * span)
    if final_window is None:
        final_window = (time[-1] - 0.1 * span, time[-1])
    (a, b), (c, d) = initial_window, final_window
    if not b <= c:
        raise ValueError("initial window must end before the final window starts")
    initial = window_mean(time, v, a, b)
    final = window_mean(time, v, c, d)
    swing = final - initial
    if abs(swing) <= 1e-6 * np.max(np.abs(v)):
        raise ValueError("initial and final levels are equal, there is no step")

    # Both levels must be settled to within 5 % of the step
    for (left, right), name in ((initial_window, "initial"), (final_window, "final")):
        inside = (time >= left) & (time <= right)
        if inside.any() and np.ptp(v[inside]) > 0.05 * abs(swing):
            raise ValueError(f"{name} window is not settled to 5 % of the step")

    after = time >= b
    return time[after], (v[after] - initial) / swing


def step_overshoot_pct(time, v, initial_window=None, final_window=None):
    """Peak beyond the final level in % of the step, rising or falling, windows in seconds."""
    _, level = _normalised_step(time, v, initial_window, final_window)
    return float((level.max() - 1.0) * 100.0)


def rise_time_20_80(time, v, initial_window=None, final_window=None):
    """20-80 % transition time of a rising or falling step, windows as for the overshoot."""
    t, level = _normalised_step(time, v, initial_window, final_window)
    above = np.flatnonzero(level >= 0.8)
    if above.size == 0 or above[0] == 0:
        raise ValueError("step never crosses 80 % after the initial window")
    high = above[0]
    t80 = t[high - 1] + (0.8 - level[high - 1]) / (level[high] - level[high - 1]) * \
        (t[high] - t[high - 1])
    below = np.flatnonzero(level[:high] <= 0.2)
    if below.size == 0:
        raise ValueError("step starts above 20 % at the end of the initial window")
    low = below[-1]
    t20 = t[low] + (0.2 - level[low]) / (level[low + 1] - level[low]) * (t[low + 1] - t[low])
    return float(t80 - t20)


# Return loss and FFE

def return_loss_db(freq, z_diff, z0=100.0, fmax=8e9):
    """Worst -20*log10|gamma| of z_diff against z0 up to fmax, and its frequency."""
    freq = np.asarray(freq, dtype=float)
    z_diff = np.asarray(z_diff, dtype=complex)
    z0 = _positive(z0, "z0")
    fmax = _positive(fmax, "fmax")
    if freq.ndim != 1 or freq.size == 0 or freq.shape != z_diff.shape:
        raise ValueError("freq and z_diff must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z_diff))):
        raise ValueError("freq or z_diff holds NaN or an infinite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and rising")
    if freq[-1] < fmax * (1 - 1e-9):
        raise ValueError(f"sweep ends at {freq[-1]:g} Hz, below fmax {fmax:g} Hz")

    band = freq <= fmax * (1 + 1e-9)
    gamma = np.abs((z_diff[band] - z0) / (z_diff[band] + z0))
    with np.errstate(divide="ignore"):
        loss = -20 * np.log10(gamma)
    worst = int(np.argmin(loss))
    return ReturnLoss(float(loss[worst]), float(freq[band][worst]))


def deemphasis_db(transition_level, steady_level):
    """De-emphasis 20*log10(transition/steady) of two levels of the same sign."""
    transition_level = _finite(transition_level, "transition_level")
    steady_level = _finite(steady_level, "steady_level")
    if transition_level == 0 or steady_level == 0:
        raise ValueError("levels must be non-zero")
    if (transition_level > 0) != (steady_level > 0):
        raise ValueError("transition and steady levels have opposite signs")
    return 20 * math.log10(transition_level / steady_level)


# Pad impedance from current injection

def _two_port(z):
    z = np.asarray(z, dtype=complex)
    if z.ndim != 3 or z.shape[0] == 0 or z.shape[1:] != (2, 2):
        raise ValueError("z must hold one 2 x 2 matrix a frequency")
    if not np.all(np.isfinite(z)):
        raise ValueError("z holds NaN or an infinite value")
    return z


def driver_admittance(z, load_ohm=100.0):
    """Y of the driver alone, from Z seen at its two pads with a floating load across them."""
    z = _two_port(z)
    load = 1 / _positive(load_ohm, "load_ohm")
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise ValueError("z is singular") from None
    return y - load * np.array([[1, -1], [-1, 1]])


def output_resistance(z, load_ohm=100.0):
    """Resistance (p, n) into each pad at the first frequency, the other pad at AC ground."""
    y = driver_admittance(z, load_ohm)[0]
    sides = []
    for side, name in enumerate("pn"):
        conductance = y[side, side].real
        if not conductance > 0:
            raise ValueError(f"pad {name} shows {conductance:.4g} S, which is no resistance")
        sides.append(float(1 / conductance))
    return tuple(sides)


def differential_impedance(z, load_ohm=100.0, port_ohm=50.0):
    """Differential impedance of the driver alone that gives its mixed-mode Sdd11 at port_ohm a pad."""
    y = driver_admittance(z, load_ohm)
    port = _positive(port_ohm, "port_ohm")
    identity = np.eye(2)
    s = (identity - port * y) @ np.linalg.inv(identity + port * y)
    sdd = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
    return 2 * port * (1 + sdd) / (1 - sdd)


# Bit timing, de-emphasis and skew

class Deemphasis(NamedTuple):
    db: float
    transition_v: float
    steady_v: float


def crossings(time, value, level=0.0):
    """Times of every crossing of level, linearly interpolated, and their sense (+1 rising)."""
    above = value > level
    index = np.flatnonzero(above[:-1] != above[1:])
    before, after = value[index] - level, value[index + 1] - level
    times = time[index] + before / (before - after) * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def bit_centres(time, vdiff, bits, ui):
    """Centre of every bit of a run, from the 0 V crossings that match its transitions."""
    time, vdiff = check_trace(time, vdiff, "vdiff")
    bits = _bits(bits, "bits")
    ui = _positive(ui, "ui")
    changes = np.flatnonzero(np.diff(bits)) + 1
    if changes.size < 2:
        raise ValueError("bits hold fewer than two transitions")
    senses = np.where(bits[changes] == 1, 1, -1)

    # The run may start and end with crossings of its own (settling, a repeating tail), so
    # every place where the transitions fit the crossings is tried, and exactly one must fit.
    times, found = crossings(time, vdiff)
    fits = []
    for offset in range(times.size - changes.size + 1):
        if not np.array_equal(found[offset:offset + changes.size], senses):
            continue
        phase = times[offset:offset + changes.size] - changes * ui
        if np.ptp(phase) < 0.25 * ui:
            fits.append(float(np.mean(phase)))
    if not fits:
        raise ValueError("the 0 V crossings do not follow the transitions of the bits")
    if len(fits) > 1:
        raise ValueError(f"the transitions of the bits fit the crossings at {len(fits)} places")
    return fits[0] + (np.arange(bits.size) + 0.5) * ui


def deemphasis_of_bits(time, vdiff, bits, centres, run=5):
    """Transition swing over steady swing at the bit centres, both after run equal bits."""
    time, vdiff = check_trace(time, vdiff, "vdiff")
    bits = _bits(bits, "bits")
    centres = np.asarray(centres, dtype=float)
    run = _count(run, "run")
    if centres.shape != bits.shape or not np.all(np.isfinite(centres)):
        raise ValueError("centres must give one finite time a bit")

    # transition: the bit differs from run equal bits before it; steady: it matches them
    levels = {(kind, bit): [] for kind in ("transition", "steady") for bit in (0, 1)}
    for k in range(run, bits.size):
        before = bits[k - run:k]
        if np.all(before == before[0]):
            kind = "steady" if bits[k] == before[0] else "transition"
            levels[kind, int(bits[k])].append(centres[k])
    for (kind, bit), instants in levels.items():
        if not instants:
            raise ValueError(f"no {kind} bit of {bit} after {run} equal bits")
        _inside(time, min(instants), max(instants), f"{kind} bits of {bit}")
    mean = {key: float(np.mean(np.interp(instants, time, vdiff))) for key, instants in levels.items()}

    transition = mean["transition", 1] - mean["transition", 0]
    steady = mean["steady", 1] - mean["steady", 0]
    return Deemphasis(deemphasis_db(transition, steady), transition, steady)


def monotonic_count(values):
    """Leading values that each rise strictly above the one before, the first counting as one."""
    values = [_finite(value, "value") for value in values]
    if not values:
        raise ValueError("no values given")
    count = 1
    for previous, value in zip(values, values[1:]):
        if not value > previous:
            break
        count += 1
    return count


class StepRatios(NamedTuple):
    largest: float
    smallest: float
    mean_step: float


def step_ratios(values):
    """Largest and smallest step between neighbouring values, each over the mean step."""
    values = [_finite(value, "value") for value in values]
    if len(values) < 3:
        raise ValueError("step ratios need three values at least")
    steps = np.diff(values)
    mean = float(steps.mean())
    if not mean > 0:
        raise ValueError(f"the mean step is {mean:g}, so the values do not rise")
    return StepRatios(float(steps.max() / mean), float(steps.min() / mean), mean)


class Compression(NamedTuple):
    worst_pct: float
    low_pct: float
    high_pct: float


def outer_compression(levels):
    """Outer levels against the straight line through the two inner ones.

    Each outer level's spacing from its inner neighbour is compared with the inner spacing,
    so 0 % is a straight transfer and a positive figure is a compressed outer level. The worst
    is the one furthest from the line, either way.
    """
    levels = [_finite(value, "level") for value in levels]
    if len(levels) != 4:
        raise ValueError(f"four levels are needed, not {len(levels)}")
    inner = levels[2] - levels[1]
    if inner == 0:
        raise ValueError("the inner levels are equal")
    low = 100.0 * (1.0 - (levels[1] - levels[0]) / inner)
    high = 100.0 * (1.0 - (levels[3] - levels[2]) / inner)
    return Compression(low if abs(low) >= abs(high) else high, low, high)


def banded_crossings(time, value, band):
    """Times and senses of the crossings of 0 V, as crossings() gives them, where a crossing is a
    pass from below -band to above +band or back. A pass may cross 0 V more than once where the
    edge rings, and its time is then the mean of those crossings. Ringing that turns back inside
    the band is no crossing."""
    side = np.where(value > band, 1, np.where(value < -band, -1, 0))
    outside = np.flatnonzero(side)
    turns = np.flatnonzero(side[outside[:-1]] != side[outside[1:]])
    times = np.empty(turns.size)
    for index, turn in enumerate(turns):
        first, last = outside[turn], outside[turn + 1] + 1
        times[index] = np.mean(crossings(time[first:last], value[first:last])[0])
    return times, side[outside[turns + 1]]


def swing(time, value, start, stop, what):
    """Half the spread of value between its 5th and 95th percentiles from start to stop."""
    inside = value[(time >= start) & (time <= stop)]
    if inside.size == 0:
        raise ValueError(f"{what} has no sample between {start:g} and {stop:g} s")
    low, high = np.percentile(inside, [5, 95])
    if not high > low:
        raise ValueError(f"{what} does not swing between {start:g} and {stop:g} s")
    return float(high - low) / 2


# Near some edges at the hot slow crossings the tap crosses 0 V more than once within a UI, so the
# tap skew counts only passes through a band of a quarter of each signal's swing about 0 V.
SKEW_BAND = 0.25


def tap_skew(time, main, tap, ui, start, stop, band=SKEW_BAND):
    """Mean delay from each main crossing between two runs of two bits or more to the tap's
    crossing one UI later, less the UI. A crossing must pass through band times the signal's own
    swing either side of 0 V."""
    time, main = check_trace(time, main, "main")
    time, tap = check_trace(time, tap, "tap")
    ui = _positive(ui, "ui")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    band = _positive(band, "band")
    _inside(time, start, stop, "window")

    main_band = band * swing(time, main, start, stop, "the main path")
    tap_band = band * swing(time, tap, start, stop, "the tap")
    main_times, main_senses = banded_crossings(time, main, main_band)
    tap_times, tap_senses = banded_crossings(time, tap, tap_band)
    keep = (main_times >= start) & (main_times <= stop - 1.5 * ui)
    if not keep.any():
        raise ValueError(f"the main path does not cross {main_band * 1e3:.1f} mV either side of 0 V "
                         f"between {start:g} and {stop:g} s")

    # Only an edge from a run of two bits or more into another is timed. At the hot slow
    # crossings the tap's one-bit pulses stay inside the band (+21 mV of a 196 mV swing at ss,
    # 0.665 V, 105 C, R -15 %), while its edges between longer runs pass it cleanly.
    gaps = np.diff(main_times)
    before = np.concatenate([[np.inf], gaps]) >= 1.5 * ui
    after = np.concatenate([gaps, [np.inf]]) >= 1.5 * ui
    keep &= before & after
    if not keep.any():
        raise ValueError(f"the main path has no edge between two runs of two bits or more between {start:g} and "
                         f"{stop:g} s")
    delays = []
    for instant, sense in zip(main_times[keep], main_senses[keep]):
        near = (tap_senses == sense) & (np.abs(tap_times - instant - ui) < 0.5 * ui)
        count = np.count_nonzero(near)
        if count == 0:
            raise ValueError(f"no tap crossing of the same sense one UI after {instant:g} s, "
                             f"{tap_band * 1e3:.1f} mV either side of 0 V")
        if count > 1:
            raise ValueError(f"{count} tap crossings of the same sense one UI after {instant:g} s, each through "
                             f"{tap_band * 1e3:.1f} mV either side of 0 V, so the tap does not follow the main path")
        delays.append(tap_times[near][0] - instant)
    return float(np.mean(delays) - ui)


def crossing_delay(time, first, second, ui, start, stop):
    """Mean delay from each crossing of first to the crossing of second of the same sense within
    half a UI, two copies of one bit stream."""
    time, first = check_trace(time, first, "first")
    time, second = check_trace(time, second, "second")
    ui = _positive(ui, "ui")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    _inside(time, start, stop, "window")

    first_times, first_senses = crossings(time, first)
    second_times, second_senses = crossings(time, second)
    keep = (first_times >= start) & (first_times <= stop - ui)
    if not keep.any():
        raise ValueError(f"the first wave does not cross 0 V between {start:g} and {stop:g} s")
    delays = []
    for instant, sense in zip(first_times[keep], first_senses[keep]):
        near = (second_senses == sense) & (np.abs(second_times - instant) < 0.5 * ui)
        if np.count_nonzero(near) != 1:
            raise ValueError(f"no single crossing of the same sense within half a UI of {instant:g} s")
        delays.append(second_times[near][0] - instant)
    return float(np.mean(delays))


# Steering of the output pairs

def switched_fraction(current_p, current_n):
    """|I_p - I_n| / (I_p + I_n) of a pair's two drain currents, 1 where either side carries the
    whole tail."""
    current_p = _finite(current_p, "the p side's drain current")
    current_n = _finite(current_n, "the n side's drain current")
    if current_p < 0 or current_n < 0:
        raise ValueError(f"a drain current is negative ({current_p:g} and {current_n:g} A)")
    total = current_p + current_n
    if not total > 0:
        raise ValueError("the pair carries no current")
    return abs(current_p - current_n) / total


def lowest_fraction(fractions):
    """Smallest of named switched fractions, and its name."""
    if not fractions:
        raise ValueError("no switched fractions given")
    checked = {}
    for name, value in fractions.items():
        value = _finite(value, name)
        if not 0 <= value <= 1:
            raise ValueError(f"switched fraction {name} is {value:g}, outside 0 to 1")
        checked[name] = value
    name = min(checked, key=checked.get)
    return checked[name], name


# Headroom

def lowest_drop(pairs, time=None, start=None, stop=None):
    """Smallest high - low over named pairs, and its name; waveforms are cut to start..stop."""
    if not pairs:
        raise ValueError("no pairs given")
    if time is not None:
        time = np.asarray(time, dtype=float)
        start = _finite(start, "start")
        stop = _finite(stop, "stop")
        if not stop > start:
            raise ValueError(f"window {start:g} to {stop:g} s is empty")
    worst, where = math.inf, None
    for name, (high, low) in pairs.items():
        drop = np.asarray(high, dtype=float) - np.asarray(low, dtype=float)
        if time is not None:
            time, drop = check_trace(time, np.broadcast_to(drop, time.shape), name)
            _inside(time, start, stop, name)
            drop = drop[(time >= start) & (time <= stop)]
        if drop.size == 0 or not np.all(np.isfinite(drop)):
            raise ValueError(f"{name} holds no finite value")
        value = float(drop.min())
        if value < worst:
            worst, where = value, name
    return worst, where


# Plot

def plot_eye(time, vdiff, ui, first_center, path, title, count=None, result=None,
             label="far-end differential (mV)"):
    """Write a 6 x 4 inch PNG of the eye folded over 2 UI around each sampling instant."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    time, vdiff = check_trace(time, vdiff, "vdiff")
    ui = _positive(ui, "ui")
    first_center = _finite(first_center, "first_center")
    if not title:
        raise ValueError("an eye plot needs a title naming its run")
    fitting = int(math.floor((time[-1] - ui - first_center) / ui)) + 1
    count = fitting if count is None else _count(count, "count")
    if count < 1:
        raise ValueError("no UI fits in the waveform after first_center")
    centres = first_center + ui * np.arange(count)
    _inside(time, centres[0] - ui, centres[-1] + ui, "eye plot")

    phases = np.linspace(-1.0, 1.0, 129)
    traces = np.interp(centres[:, None] + ui * phases[None, :], time, vdiff) * 1e3

    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(phases, traces.T, color="tab:blue", linewidth=0.6, alpha=0.25)
    axes.axhline(0.0, color="black", linewidth=0.5)
    if result is not None:
        axes.axvline(result.best_phase, color="tab:red", linewidth=0.8)
        if result.width > 0:
            axes.plot([result.left, result.right], [0, 0], color="tab:red", linewidth=2)
        axes.text(0.02, 0.97, f"height {result.height * 1e3:.1f} mV, width {result.width:.3f} UI",
                  transform=axes.transAxes, va="top", fontsize=8,
                  bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
    axes.set_xlim(-1, 1)
    axes.set_xlabel(f"time from sampling instant (UI), {count} UI folded")
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return path


def block_energy(data, supplies, vdd, start, stop, bit_rate):
    """Energy a bit from every supply in all, and of each block from its own ground return.

    data holds the time and each block's i(vdd_NAME) and i(vss_NAME), and i(vss_dac), the pad
    current, which the output block's return carries besides its own.
    """
    volts = {name: vdd for name in supplies}
    supplied = energy_pj_per_bit(data["time"], {name: data[f"i(vdd_{name})"] for name in supplies}, volts,
                                 start, stop, bit_rate)

    # a return reads positive, so it is negated to read as a supply
    returns = {name: -data[f"i(vss_{name})"] for name in supplies}
    returns["out"] = returns["out"] - data["i(vss_dac)"]
    by_block = energy_pj_per_bit(data["time"], returns, volts, start, stop, bit_rate)
    by_block["returns_total"] = by_block.pop("total")
    return supplied, by_block
