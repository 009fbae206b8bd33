import importlib.util
import re
from pathlib import Path

import pytest

from larix.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "cells"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stimulus = load("stimulus", BENCHES / "stimulus.py")


# Bench stimulus

@pytest.mark.parametrize("deck", sorted(stimulus.DECKS))
def test_deck_stimulus_matches_its_generator(deck):
    assert stimulus.current_stimulus(deck) == stimulus.stimulus(deck)


def test_missing_markers_are_an_error():
    with pytest.raises(ValueError, match="no stimulus markers"):
        stimulus.split_deck("title\nV1 a 0 0\n.end\n", "bare.sp")


# The control blocks keep their own copy of the bits they check against
def pattern(deck, regex):
    found = re.search(regex, (BENCHES / deck).read_text(), re.MULTILINE)
    return [int(bit) for bit in found.group(1).split()]


def test_checked_bits_match_the_stimulus_pattern():
    serial = [int(bit) for bit in prbs7(stimulus.SERIALIZER_BITS)]
    assert pattern("mux4_tb.sp", r"^compose prbs values (.*)$") == list(prbs7(8 * stimulus.MUX4_GROUPS))
    assert pattern("serializer_tb.sp", r"^compose even values (.*)$") == serial[0::2]
    assert pattern("serializer_tb.sp", r"^compose odd values (.*)$") == serial[1::2]
    assert pattern("driver_tb.sp", r"^set sent = \((.*)\)$") == list(prbs7(stimulus.DRIVER_BITS))
