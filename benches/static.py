#!/usr/bin/env python3
"""Larix static bench: held levels of the driver at every FFE code in NRZ and at the PAM4 codes,
and the steering of its output pairs, at the register's reset termination code (32)."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import pam4_lane  # noqa: E402
from larix import codes, measure, pam4, spice  # noqa: E402

FFE_CODES = tuple(range(8))

# NRZ drives the MSB lanes alone, so a bit is symbol 2 or 0. A state is the bit on the main
# path and the one before it on the tap.
NRZ_STATES = ((2, 0), (2, 2), (0, 2), (0, 0))

# two ngspice runs for the NRZ codes, and beside them the PAM4 runs one after the other
GROUPS = (FFE_CODES[:4], FFE_CODES[4:])

# The post latches of a transition state slipped back to the main latches' sign under the pam4
# bench's first tilt at every code tried at tt, while three times that tilt held them with the
# same levels to 0.1 mV, so this bench starts there.
TILTS = (3 * pam4_lane.TILT_A, 6 * pam4_lane.TILT_A)


# Output pairs and their drain devices. A tap pair carries current only where the FFE code steers
# units to its tail, and in NRZ every steered unit goes to the MSB leg.
PAIRS = {
    "msb_cg": ("xcscg.ncgp", "xcscg.ncgn"),
    "lsb_cg": ("xcscg.nlcgp", "xcscg.nlcgn"),
    "msb_tap": ("xleg.npost1", "xleg.npost2"),
    "lsb_tap": ("xlegl.npost1", "xlegl.npost2"),
}
DEVICES = [device for pair in PAIRS.values() for device in pair]
CURRENT_PRINTS = [f"print @n.xtx.{device}[ids]" for device in DEVICES]

# the steady states whose steering is judged, the highest symbol and the lowest
STEADY = {"nrz": ((2, 2), (0, 0)), "pam4": ((3, 3), (0, 0))}


def carrying_pairs(mode, ffe):
    pairs = ["msb_cg", "lsb_cg"]
    if ffe > 0:
        pairs.append("msb_tap")
        if mode == "pam4":
            pairs.append("lsb_tap")
    return pairs


STATE_LABEL = re.compile(r"^level \w+ (\d+) symbol (\d) after (\d)\s*$", re.MULTILINE)
CURRENT_LINE = re.compile(r"^@n\.xtx\.(\S+)\[ids\]\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def read_currents(text):
    """Drain currents of the output pairs that each held state printed, by its code, symbol and
    the symbol before."""
    labels = list(STATE_LABEL.finditer(text))
    found = {}
    for label, following in zip(labels, labels[1:] + [None]):
        block = text[label.end():following.start() if following else len(text)]
        currents = {}
        for line in CURRENT_LINE.finditer(block):
            try:
                currents[line.group(1).lower()] = float(line.group(2))
            except ValueError:
                raise ValueError(f"drain current of {line.group(1)} reads {line.group(2)!r}") from None
        found[tuple(int(group) for group in label.groups())] = currents
    return found


def steady_currents(found, code, states, where):
    """The drain currents of each state at one code, from read_currents."""
    currents = {}
    for state in states:
        printed = found.get((code, *state), {})
        missing = [device for device in DEVICES if device not in printed]
        if missing:
            raise ValueError(f"no drain current of {', '.join(missing)} in {where}, state {state[0]}|{state[1]}")
        unread = [device for device in DEVICES if not math.isfinite(printed[device])]
        if unread:
            raise ValueError(f"the drain current of {', '.join(unread)} in {where}, state {state[0]}|{state[1]}, "
                             "is not a number")
        currents[state] = printed
    return currents


def steering_figures(held):
    """Switched fraction of each pair that carries current, the worst of the steady states of
    each mode and code, and the pad current of each state, the sum of every pair's drain current.
    held maps (mode, FFE code, state) to the state's drain currents."""
    fractions, pads = {}, {}
    for (mode, code, state), currents in held.items():
        for pair in carrying_pairs(mode, code):
            name = f"switched_fraction_{mode}_code{code}_{pair}"
            fraction = measure.switched_fraction(*(currents[device] for device in PAIRS[pair]))
            fractions[name] = min(fraction, fractions.get(name, fraction))
        pads[f"pad_current_{mode}_code{code}_symbol{state[0]}_ma"] = 1e3 * sum(currents[device] for device in DEVICES)
    figures = {**fractions, **pads}
    figures["switched_fraction_min"] = measure.lowest_fraction(fractions)[0]
    figures["pad_current_min_ma"], figures["pad_current_max_ma"] = min(pads.values()), max(pads.values())
    return figures


def nrz_settings():
    """The register's reset values in NRZ. The order of the codes and the sign of the tap need
    no calibrated termination, so the termination stays at its reset code."""
    return dict(codes.defaults(), mode=codes.MODES["nrz"])


def pam4_settings():
    from larix import model

    return dict(codes.defaults(), mode=codes.MODES["pam4"], ffe=model.read_pam4_code_file())


def deemphasis_db(found):
    """Static de-emphasis of one FFE code: the differential level of a transition bit against
    that of a steady bit."""
    transition = found[(2, 0)][0] - found[(0, 2)][0]
    steady = found[(2, 2)][0] - found[(0, 0)][0]
    if not transition > 0 or not steady > 0:
        raise ValueError(f"the held levels do not follow the bit (transition {transition * 1e3:.1f} mV, "
                         f"steady {steady * 1e3:.1f} mV)")
    return 20 * math.log10(transition / steady)


def nrz_figures(values):
    if sorted(values) != list(FFE_CODES):
        raise ValueError(f"held levels of FFE codes {sorted(values)}, wanted {list(FFE_CODES)}")
    steps = [deemphasis_db(values[code]) for code in FFE_CODES]
    figures = {f"deemph_code{code}_db": db for code, db in zip(FFE_CODES, steps)}
    figures["deemph_rising_codes"] = measure.monotonic_count(steps)
    figures["transition_level_code0_mv"] = values[0][(2, 0)][0] * 1e3
    return figures


def pam4_figures(found, trim):
    """The four held levels in PAM4 and how many of their steps rise. A level out of order has
    no RLM, so that figure is then left out."""
    levels = np.array([found[(symbol, symbol)][0] for symbol in range(4)])
    figures = {f"pam4_level{symbol}_mv": level * 1e3 for symbol, level in enumerate(levels)}
    figures["pam4_rising_levels"] = int(np.count_nonzero(np.diff(levels) > 0))
    if figures["pam4_rising_levels"] == 3:
        figures["pam4_static_rlm"] = pam4.rlm(levels)
    figures["pam4_trim_code"] = trim
    return figures


def pam4_runs(setup, settings):
    """The held PAM4 levels at the PAM4 code, then the steady states at FFE code 0, with the
    steady states' drain currents by FFE code."""
    trim, code = settings["trim"], settings["ffe"]
    values, text = pam4_lane.static_run(setup, settings, [trim], setup.folder / "pam4", pam4_lane.HELD, "trim",
                                        TILTS, CURRENT_PRINTS)
    currents = {code: steady_currents(read_currents(text), trim, STEADY["pam4"], f"the PAM4 run at FFE code {code}")}
    if code > 0:
        _, text = pam4_lane.static_run(setup, dict(settings, ffe=0), [0], setup.folder / "pam4_code0",
                                       STEADY["pam4"], "ffe", TILTS, CURRENT_PRINTS)
        currents[0] = steady_currents(read_currents(text), 0, STEADY["pam4"], "the PAM4 run at FFE code 0")
    return values[trim], currents


def run_static(setup):
    from larix import model

    nrz, quad = nrz_settings(), pam4_settings()
    with ThreadPoolExecutor(len(GROUPS) + 1) as pool:
        groups = [pool.submit(pam4_lane.static_run, setup, nrz, list(group), setup.folder / f"nrz{index}",
                              NRZ_STATES, "ffe", TILTS, CURRENT_PRINTS)
                  for index, group in enumerate(GROUPS)]
        held = pool.submit(pam4_runs, setup, quad)
        values, found = {}, {}
        for job in groups:
            group_values, text = job.result()
            values.update(group_values)
            found.update(read_currents(text))
        levels, pam4_currents = held.result()

    # the NRZ groups already hold code 0 and the NRZ code
    steady = {}
    for code in sorted({0, model.read_code_file()}):
        for state, currents in steady_currents(found, code, STEADY["nrz"], f"the NRZ run at FFE code {code}").items():
            steady[("nrz", code, state)] = currents
    for code, states in sorted(pam4_currents.items()):
        for state, currents in states.items():
            steady[("pam4", code, state)] = currents

    figures = nrz_figures(values)
    figures.update(pam4_figures(levels, quad["trim"]))
    figures.update(steering_figures(steady))
    figures.update(term_code=nrz["term"], pam4_ffe_code=quad["ffe"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    setup = spice.Setup(args.corner, args.run)
    return spice.print_figures(lambda: run_static(setup), setup.folder)


if __name__ == "__main__":
    sys.exit(main())
