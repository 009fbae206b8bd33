"""PRBS patterns and the lane order of the serializer."""

import numpy as np

PRBS7_PERIOD = 127
PRBS15_PERIOD = 32767


# Bits are sent in index order. The register sends its oldest bit, so the first bits of a
# pattern are the seed, most significant bit first, and every later bit is
# a[k] = a[k - order + 1] xor a[k - order] (x^7 + x^6 + 1, x^15 + x^14 + 1).
def _prbs(order, count, seed):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count <= 0:
        raise ValueError(f"bit count must be a positive integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < (1 << order):
        raise ValueError(f"PRBS{order} seed must be 1 to {(1 << order) - 1}, got {seed}")

    period = (1 << order) - 1
    length = min(int(count), period)
    bits = np.zeros(max(length, order), dtype=np.uint8)
    for index in range(order):
        bits[index] = (seed >> (order - 1 - index)) & 1
    for index in range(order, length):
        bits[index] = bits[index - order + 1] ^ bits[index - order]
    return np.resize(bits[:length], int(count)).astype(np.uint8)


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits as uint8, the first seven being the seed MSB first."""
    return _prbs(7, count, seed)


def prbs15(count, seed=0x7FFF):
    """PRBS15 (x^15 + x^14 + 1) bits as uint8, the first fifteen being the seed MSB first."""
    return _prbs(15, count, seed)


def prbs_period(bits):
    """Period of a PRBS7 or PRBS15 stretch (either polarity or direction), else None."""
    bits = np.asarray(bits).astype(np.int64)
    if bits.size == 0 or np.all(bits == bits[0]):
        return None
    for order, period in ((7, PRBS7_PERIOD), (15, PRBS15_PERIOD)):
        if bits.size < 2 * order + 2:
            continue
        for near in (1, order - 1):
            parity = bits[order:] ^ bits[order - near:-near] ^ bits[:-order]
            if np.all(parity == parity[0]):
                return period
    return None


def _check_lanes(lanes):
    if isinstance(lanes, bool) or not isinstance(lanes, (int, np.integer)) or lanes <= 0:
        raise ValueError(f"lane count must be a positive integer, got {lanes!r}")


def lanes_from_serial(bits, lanes=8):
    """Split serial bits into lanes: serial bit lanes*k + j goes to row j, column k."""
    _check_lanes(lanes)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("serial bits must be a non-empty 1-D array")
    if bits.size % lanes:
        raise ValueError(f"{bits.size} serial bits do not fill {lanes} lanes evenly")
    return bits.reshape(-1, lanes).T.copy()


def serial_from_lanes(lane_bits):
    """Join lanes (row j holds lane j) back into serial order, lane 0 first."""
    lane_bits = np.asarray(lane_bits)
    if lane_bits.ndim != 2 or lane_bits.size == 0:
        raise ValueError("lane bits must be a non-empty 2-D array, one row a lane")
    return lane_bits.T.reshape(-1).copy()


def mux4_inputs(bits):
    """Lanes for the two 4:1 muxes: (even, odd), each with d0..d3 as rows 0..3."""
    lanes = lanes_from_serial(bits, 8)
    return lanes[0::2].copy(), lanes[1::2].copy()
