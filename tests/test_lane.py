import re

import numpy as np
import pytest

from larix import lane


def pwl(text, name):
    found = re.search(rf"^V{name} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    values = found.group(1).split()
    times = np.array([float(value.rstrip("p")) * 1e-12 for value in values[0::2]])
    return times, np.array([float(value) for value in values[1::2]])


def slots(text, node, count):
    """The level of a serial source in the middle of each 8 GHz clock period from the first."""
    times, levels = pwl(text, f"serial_{node}")
    middle = lane.FIRST_PHASE + lane.SERIAL_DELAY + (np.arange(count) + 0.5) * lane.CLOCK_PERIOD
    return np.interp(middle, times, levels)


def test_even_bits_go_to_e_and_odd_bits_to_o_after_one_word():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0])
    text = lane.serial_sources(bits, 0.7)
    sent = np.concatenate([bits[:8], bits, np.tile(bits[-8:], 2)])
    assert np.allclose(slots(text, "e", 16), 0.7 * sent[0:32:2])
    assert np.allclose(slots(text, "o", 16), 0.7 * sent[1:32:2])
    assert np.allclose(slots(text, "eb", 16), 0.7 * (1 - sent[0:32:2]))
    assert np.allclose(slots(text, "ob", 16), 0.7 * (1 - sent[1:32:2]))


def test_the_lsb_path_is_held_low_in_nrz_and_follows_its_own_bits_in_pam4():
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 0] * 2)
    nrz = lane.serial_sources(bits, 0.7)
    assert np.allclose(slots(nrz, "le", 12), 0) and np.allclose(slots(nrz, "lob", 12), 0.7)
    lsb = 1 - bits
    pam4 = lane.serial_sources(bits, 0.7, lsb_bits=lsb)
    sent = np.concatenate([lsb[:8], lsb, lsb[-8:]])
    assert np.allclose(slots(pam4, "lo", 12), 0.7 * sent[1:24:2])


def test_an_edge_sits_half_its_ramp_before_the_middle_of_its_delay():
    text = lane.serial_sources(np.array([0] * 8 + [1] * 8), 0.7)
    times, levels = pwl(text, "serial_e")
    rise = np.flatnonzero(np.diff(levels) > 0)[0]
    start = lane.FIRST_PHASE + lane.SERIAL_DELAY + 8 * lane.CLOCK_PERIOD
    assert times[rise] == pytest.approx(start, abs=1e-15)
    assert times[rise + 1] - times[rise] == pytest.approx(lane.SERIAL_EDGE)
    assert "Rserial_e e_src e 100" in text


def test_bits_that_fill_no_whole_word_or_unequal_lsb_bits_fail():
    with pytest.raises(ValueError, match="whole words"):
        lane.serial_sources([1, 0, 1], 0.7)
    with pytest.raises(ValueError, match="16 MSB bits and 8 LSB bits"):
        lane.serial_sources([1, 0] * 8, 0.7, lsb_bits=[1] * 8)
