"""PAM4 symbols, levels, slicing, alignment and eyes on simulated waveforms."""

from typing import NamedTuple

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from larix.measure import (Eye, _bits, _count, _finite, _positive, check_latencies, eye,
                           fewest_errors_middle, samples_at)
from larix.prbs import prbs_period

LEVELS = 4


class SymbolAlignment(NamedTuple):
    latency: int
    errors: int
    levels: np.ndarray


class Eyes(NamedTuple):
    eyes: tuple[Eye, Eye, Eye]
    thresholds: np.ndarray
    levels: np.ndarray
    rlm: float
    height: float
    width: float


def _symbols(symbols, name):
    array = np.asarray(symbols)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of symbols")
    if np.iscomplexobj(array) or not np.all(np.isin(array, np.arange(LEVELS))):
        raise ValueError(f"{name} holds values other than the levels 0 to 3")
    return array.astype(np.uint8)


def _every_level(symbols, name):
    counts = np.bincount(symbols, minlength=LEVELS)
    missing = np.flatnonzero(counts == 0)
    if missing.size:
        raise ValueError(f"level {', '.join(map(str, missing))} never occurs in {name}")
    return counts


def _samples(samples, name):
    array = np.asarray(samples)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} is complex, real samples are needed")
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or an infinite value")
    return array


def _rising(values, count, name):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} are complex, real values are needed")
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.shape != (count,):
        raise ValueError(f"{name} must be {count} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} hold NaN or an infinite value")
    if not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} must rise strictly, got {array.tolist()}")
    return array


# Symbols and lanes

def symbols_from_bits(bits):
    """Gray-coded levels from bits in pairs (a, b), a first: 00, 01, 11, 10 are 0 to 3."""
    bits = _bits(bits, "bits")
    if bits.size % 2:
        raise ValueError(f"{bits.size} bits do not split into pairs")
    first, second = bits[0::2], bits[1::2]
    return symbols_from_lanes(first, first ^ second)


def lanes_from_symbols(symbols):
    """Driver lanes (msb, lsb) with level = 2 msb + lsb, so msb is a and lsb is a xor b."""
    symbols = _symbols(symbols, "symbols")
    return symbols >> 1, symbols & 1


def symbols_from_lanes(msb, lsb):
    """Levels 2 msb + lsb from the two driver lanes."""
    msb = _bits(msb, "msb")
    lsb = _bits(lsb, "lsb")
    if msb.size != lsb.size:
        raise ValueError(f"msb has {msb.size} bits and lsb {lsb.size}")
    return (2 * msb + lsb).astype(np.uint8)


def _pairs(symbols):
    """Bits a, b of each symbol in sending order."""
    msb, lsb = lanes_from_symbols(symbols)
    return np.column_stack((msb, msb ^ lsb)).reshape(-1)


def symbol_errors(sent, received):
    """Symbol errors and symbols checked between two symbol arrays of equal length."""
    sent = _symbols(sent, "sent")
    received = _symbols(received, "received")
    if sent.size != received.size:
        raise ValueError(f"sent has {sent.size} symbols and received {received.size}")
    return int(np.count_nonzero(sent != received)), int(sent.size)


# Levels and slicing

def mean_levels(samples, symbols):
    """Mean sample of each level, level 0 first."""
    samples = _samples(samples, "samples")
    symbols = _symbols(symbols, "symbols")
    if samples.size != symbols.size:
        raise ValueError(f"{samples.size} samples for {symbols.size} symbols")
    counts = _every_level(symbols, "symbols")
    return np.bincount(symbols, weights=samples, minlength=LEVELS) / counts


def thresholds(levels):
    """The three slicing thresholds midway between neighbouring levels."""
    levels = _rising(levels, LEVELS, "levels")
    return 0.5 * (levels[:-1] + levels[1:])


def slice_symbols(samples, thresholds):
    """Level of each sample: how many thresholds lie below it (a sample on one is below)."""
    samples = _samples(samples, "samples")
    thresholds = _rising(thresholds, LEVELS - 1, "thresholds")
    return np.searchsorted(thresholds, samples, side="left").astype(np.uint8)


def rlm(levels):
    """Ratio of level mismatch, 3 times the smallest spacing over the outer spacing."""
    levels = _rising(levels, LEVELS, "levels")
    return float(3 * np.diff(levels).min() / (levels[-1] - levels[0]))


# Sampling and alignment

def recover(time, vdiff, ui, first_center, count):
    """vdiff at first_center + k*ui for k below count."""
    return samples_at(time, vdiff, ui, first_center, count)


def align_symbols(sent, samples, max_latency):
    """Latency (samples[k + latency] is sent[k]) below max_latency with the fewest symbol
    errors, each latency sliced about its own mean levels, its errors and those levels."""
    sent = _symbols(sent, "sent")
    samples = _samples(samples, "samples")
    max_latency = _count(max_latency, "max_latency")
    counts = _every_level(sent, "sent")

    # A PRBS has an odd period, so its symbols repeat after as many symbols as its bits do
    check_latencies(sent, prbs_period(_pairs(sent)), samples.size, max_latency, "symbols")

    # Levels, thresholds and slices at every latency
    windows = sliding_window_view(samples, sent.size)[:max_latency]
    one_hot = sent[:, None] == np.arange(LEVELS)[None, :]
    levels = windows @ one_hot / counts
    middles = 0.5 * (levels[:, :-1] + levels[:, 1:])
    sliced = np.count_nonzero(windows[:, :, None] > middles[:, None, :], axis=2)
    errors = np.count_nonzero(sliced != sent, axis=1)

    # Levels out of order give no thresholds, so every symbol counts as wrong
    rising = np.all(np.diff(levels, axis=1) > 0, axis=1)
    errors[~rising] = sent.size

    best = int(errors.min())
    candidates = np.flatnonzero(errors == best)
    if best == 0 and candidates.size > 1:
        raise ValueError(f"latencies {candidates.tolist()} all match without error")
    latency = int(candidates[0])
    return SymbolAlignment(latency, best, levels[latency].copy())


def best_sampling(time, vdiff, ui, first_center, sent, max_latency, phases=64):
    """Fewest symbol errors over sampling phases a UI, each at its own best latency, and the
    latency in UI of the middle of the longest run of phases that give them."""
    ui = _positive(ui, "ui")
    first_center = _finite(first_center, "first_center")
    sent = _symbols(sent, "sent")
    max_latency = _count(max_latency, "max_latency")
    phases = _count(phases, "phases")

    found = []
    for phase in np.arange(phases) / phases:
        samples = recover(time, vdiff, ui, first_center + phase * ui, sent.size + max_latency - 1)
        result = align_symbols(sent, samples, max_latency)
        found.append((result.latency + phase, result.errors))
    return fewest_errors_middle(found, phases)


# Eyes

def eyes(time, vdiff, ui, first_center, sent, levels):
    """The three eyes, each about its own threshold, and the worst height and width."""
    sent = _symbols(sent, "sent")
    _every_level(sent, "sent")
    levels = _rising(levels, LEVELS, "levels")
    middles = thresholds(levels)

    # Eye k parts the symbols above level k from those at or below it
    found = tuple(eye(time, vdiff, ui, first_center, sent > k, threshold=middles[k])
                  for k in range(LEVELS - 1))
    return Eyes(found, middles, levels, rlm(levels),
                min(result.height for result in found), min(result.width for result in found))
