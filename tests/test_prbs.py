import numpy as np
import pytest

from larix.prbs import (lanes_from_serial, mux4_inputs, prbs7, prbs15, prbs_period,
                        serial_from_lanes)


def bits_of(text):
    return np.array([int(char) for char in text], dtype=np.uint8)


# PRBS7

def test_prbs7_start_from_all_ones():
    expected = bits_of("1111111" "000000" "1" "00000" "11" "0000" "101")
    assert np.array_equal(prbs7(28), expected)
    assert prbs7(5).dtype == np.uint8


def test_prbs7_seed_is_sent_msb_first():
    assert np.array_equal(prbs7(7, seed=0b1000000), bits_of("1000000"))
    assert np.array_equal(prbs7(7, seed=0b0000001), bits_of("0000001"))


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127 + 5, seed=0x35)
    assert np.array_equal(bits[127:254], bits[:127])
    assert np.array_equal(bits[254:381], bits[:127])
    assert not np.array_equal(bits[1:128], bits[:127])
    assert int(bits[:127].sum()) == 64


def test_prbs7_recurrence():
    bits = prbs7(400, seed=0x21).astype(int)
    assert np.all(bits[7:] == bits[1:-6] ^ bits[:-7])


def test_prbs15_period_and_recurrence():
    bits = prbs15(32767 + 100).astype(int)
    assert np.array_equal(bits[32767:], bits[:100])
    assert int(bits[:32767].sum()) == 16384
    assert np.all(bits[15:] == bits[1:-14] ^ bits[:-15])
    assert np.array_equal(bits[:15], np.ones(15))


@pytest.mark.parametrize("call", [
    lambda: prbs7(10, seed=0),
    lambda: prbs7(10, seed=128),
    lambda: prbs15(10, seed=1 << 15),
    lambda: prbs7(0),
    lambda: prbs7(-3),
    lambda: prbs7(12.0),
    lambda: prbs7(10, seed=1.5),
])
def test_prbs_rejects_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


def test_prbs_period_recognises_both_polarities_and_directions():
    bits = prbs7(200)
    assert prbs_period(bits) == 127
    assert prbs_period(1 - bits) == 127
    assert prbs_period(bits[::-1]) == 127
    assert prbs_period(prbs15(100)) == 32767
    assert prbs_period(np.ones(50)) is None
    assert prbs_period(np.tile([1, 1, 0, 1, 0, 0], 10)) is None


# Lane order

def test_serial_bit_8k_plus_j_goes_to_lane_j():
    serial = np.zeros(64, dtype=np.uint8)
    serial[3::8] = 1
    lanes = lanes_from_serial(serial)
    assert lanes.shape == (8, 8)
    assert np.array_equal(np.flatnonzero(lanes.any(axis=1)), [3])

    serial = np.arange(24)
    lanes = lanes_from_serial(serial)
    assert list(lanes[0]) == [0, 8, 16]
    assert list(lanes[7]) == [7, 15, 23]


def test_round_trip():
    serial = prbs7(127 * 8)
    assert np.array_equal(serial_from_lanes(lanes_from_serial(serial)), serial)
    assert np.array_equal(serial_from_lanes(lanes_from_serial(serial, 4)), serial)


def test_mux4_inputs_split_even_and_odd_lanes():
    even, odd = mux4_inputs(np.arange(16))
    assert even.tolist() == [[0, 8], [2, 10], [4, 12], [6, 14]]
    assert odd.tolist() == [[1, 9], [3, 11], [5, 13], [7, 15]]


@pytest.mark.parametrize("call", [
    lambda: lanes_from_serial(np.zeros(20)),
    lambda: lanes_from_serial(np.zeros((8, 8))),
    lambda: lanes_from_serial([]),
    lambda: lanes_from_serial(np.zeros(16), lanes=0),
    lambda: serial_from_lanes(np.zeros(8)),
    lambda: mux4_inputs(np.zeros(12)),
])
def test_lanes_reject_garbled_input(call):
    with pytest.raises(ValueError):
        call()
