#!/usr/bin/env python3
"""Writes the PWL stimulus of the block testbenches between their stimulus markers."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from larix.prbs import mux4_inputs, prbs7  # noqa: E402

BEGIN = "* stimulus written by benches/cells/stimulus.py, do not edit by hand"
END = "* end of stimulus"

CMOS_LEVELS = ("0", "{vdd}")
CML_LEVELS = ("{vdd-0.25}", "{vdd}")


def inverted(levels):
    return levels[::-1]


def picoseconds(time):
    return f"{time:.3f}".rstrip("0").rstrip(".") + "p"


def corners(first, changes, edge, keep_flat=False):
    """(time, bit) corners of a waveform that starts at bit first and ramps over edge at each change.

    A change is (start, bit). With keep_flat, a change to the bit already held still gets
    its pair of corners.
    """
    points = [(0.0, first)]
    held = first
    for start, bit in changes:
        if bit != held or keep_flat:
            points += [(start, held), (start + edge, bit)]
        held = bit
    return points


def point_text(point, levels, origin="0"):
    time, bit = point
    return f"{picoseconds(time) if time else origin} {levels[bit]}"


def continued(head, items, per_line, tail):
    lines = [head]
    for index in range(0, len(items), per_line):
        lines.append("+ " + " ".join(items[index:index + per_line]))
    lines.append(tail)
    return lines


# mux4: 17 groups of eight serial bits, one lane edge every 500 ps from 600 ps
MUX4_GROUPS = 17
MUX4_FIRST_EDGE = 600.0
MUX4_PERIOD = 500.0
MUX4_EDGE = 20.0


def mux4_stimulus():
    even, odd = mux4_inputs(prbs7(8 * MUX4_GROUPS))
    lines = []
    for side, lanes in (("e", even), ("o", odd)):
        for lane, bits in enumerate(lanes):
            bits = [int(bit) for bit in bits]
            name = f"{side}{lane}"
            changes = [(MUX4_FIRST_EDGE + MUX4_PERIOD * (group - 1) - MUX4_EDGE / 2, bits[group])
                       for group in range(1, len(bits))]
            points = corners(bits[0], changes, MUX4_EDGE, keep_flat=True)
            items = " ".join(point_text(point, CMOS_LEVELS) for point in points)
            lines.append(f"* {name} {''.join(map(str, bits))}")
            lines.append(f"V{name} {name}s 0 pwl({items}) td={{delta+3e-10}}")
    return lines


# serializer: E and O are the even and odd bits of 64 serial bits, 125 ps a pair
SERIALIZER_BITS = 64
SERIALIZER_PAIR = 125.0
SERIALIZER_EDGE = 15.0


def serializer_stimulus():
    serial = [int(bit) for bit in prbs7(SERIALIZER_BITS)]
    lines = []
    for name, node, bits, levels in (("Vdep", "ep_source", serial[0::2], CMOS_LEVELS),
                                     ("Vden", "en_source", serial[0::2], inverted(CMOS_LEVELS)),
                                     ("Vdop", "op_source", serial[1::2], CMOS_LEVELS),
                                     ("Vdon", "on_source", serial[1::2], inverted(CMOS_LEVELS))):
        changes = [(SERIALIZER_PAIR * index - SERIALIZER_EDGE / 2, bit) for index, bit in enumerate(bits) if index]
        points = corners(bits[0], changes, SERIALIZER_EDGE)

        # one item a change, six to a line
        items = [point_text(points[0], levels)]
        items += [f"{point_text(start, levels)} {point_text(end, levels)}"
                  for start, end in zip(points[1::2], points[2::2])]
        lines += continued(f"{name} {node} 0 pwl(", items, 6, "+ ) td={data_delay}")
    return lines


# ffe: a main step at 200 ps and a post step at 700 ps, then 4-UI runs from 1200 ps
FFE_UI = 62.5
FFE_EDGE = 15.0
FFE_MAIN_STEP = 200.0
FFE_POST_STEP = 700.0
FFE_PATTERN_START = 1200.0
FFE_PATTERN = ([0] * 4 + [1] * 4) * 2 + [0] * 4


def ffe_stimulus():
    main = [(FFE_MAIN_STEP, 1)] + [(FFE_PATTERN_START + FFE_UI * index, bit) for index, bit in enumerate(FFE_PATTERN)]
    post = [(FFE_POST_STEP, 1)] + [(FFE_PATTERN_START + FFE_UI * (index + 1), bit)
                                   for index, bit in enumerate(FFE_PATTERN)]
    lines = []
    for name, plus, minus, changes, levels in (("Vmainp", "srcmainp", "0", main, CML_LEVELS),
                                               ("Vmainn", "srcmainn", "0", main, inverted(CML_LEVELS)),
                                               ("Vpostp", "srcpostp", "flipp", post, CML_LEVELS),
                                               ("Vpostn", "srcpostn", "flipn", post, inverted(CML_LEVELS))):
        items = [point_text(point, levels) for point in corners(0, changes, FFE_EDGE)]
        lines += continued(f"{name} {plus} {minus} pwl(", items, 4, "+ )")
    return lines


# driver: a step at 100 ps, then PRBS7 bits at 16 Gb/s from 600 ps
DRIVER_STEP = 100.0
DRIVER_FIRST_BIT = 600.0
DRIVER_BITS = 48
DRIVER_UI = 62.5
DRIVER_EDGE = 15.0


def driver_stimulus():
    bits = [int(bit) for bit in prbs7(DRIVER_BITS)]
    changes = [(DRIVER_STEP - DRIVER_EDGE / 2, 1)]
    changes += [(DRIVER_FIRST_BIT + DRIVER_UI * index - DRIVER_EDGE / 2, bit) for index, bit in enumerate(bits)]
    points = corners(0, changes, DRIVER_EDGE)
    lines = []
    for name, plus, minus, levels in (("Vsrcp", "srcp", "statep", CML_LEVELS),
                                      ("Vsrcn", "srcn", "staten", inverted(CML_LEVELS))):
        items = " ".join(point_text(point, levels, origin="0p") for point in points)
        lines.append(f"{name} {plus} {minus} pwl({items})")
    return lines


DECKS = {
    "mux4_tb.sp": mux4_stimulus,
    "serializer_tb.sp": serializer_stimulus,
    "ffe_tb.sp": ffe_stimulus,
    "driver_tb.sp": driver_stimulus,
}


def stimulus(deck):
    return "\n".join(DECKS[deck]()) + "\n"


def split_deck(text, deck):
    """The deck as (before the block, the block, after the block), markers kept outside the block."""
    head, begin, rest = text.partition(BEGIN + "\n")
    block, end, tail = rest.partition(END + "\n")
    if not begin or not end:
        raise ValueError(f"{deck} has no stimulus markers")
    return head + begin, block, end + tail


def current_stimulus(deck):
    return split_deck((HERE / deck).read_text(), deck)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the PWL stimulus of the block testbenches")
    parser.add_argument("--check", action="store_true", help="exit 1 if any deck differs, write nothing")
    args = parser.parse_args(argv)

    stale = []
    for deck in DECKS:
        path = HERE / deck
        try:
            head, block, tail = split_deck(path.read_text(), deck)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        wanted = stimulus(deck)
        if block == wanted:
            continue
        stale.append(deck)
        if not args.check:
            path.write_text(head + wanted + tail)

    if args.check and stale:
        for deck in stale:
            print(f"{deck}: stimulus differs from benches/cells/stimulus.py")
        return 1
    for deck in stale:
        print(f"rewrote the stimulus of {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
