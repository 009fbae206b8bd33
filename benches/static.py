#!/usr/bin/env python3
"""Larix static bench: held levels of the driver at every FFE code in NRZ and at the PAM4 codes."""

import argparse
import math
import os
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

# two ngspice runs for the NRZ codes and one for PAM4
GROUPS = (FFE_CODES[:4], FFE_CODES[4:])

# The post latches of a transition state slipped back to the main latches' sign under the pam4
# bench's first tilt at every code tried at tt, while three times that tilt held them with the
# same levels to 0.1 mV, so this bench starts there.
TILTS = (3 * pam4_lane.TILT_A, 6 * pam4_lane.TILT_A)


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


def run_static(setup):
    nrz, quad = nrz_settings(), pam4_settings()
    with ThreadPoolExecutor(len(GROUPS) + 1) as pool:
        groups = [pool.submit(pam4_lane.static_states, setup, nrz, list(group), setup.folder / f"nrz{index}",
                              NRZ_STATES, "ffe", TILTS)
                  for index, group in enumerate(GROUPS)]
        held = pool.submit(pam4_lane.static_states, setup, quad, [quad["trim"]], setup.folder / "pam4",
                           pam4_lane.HELD, "trim", TILTS)
        values = {}
        for job in groups:
            values.update(job.result())
        figures = nrz_figures(values)
        figures.update(pam4_figures(held.result()[quad["trim"]], quad["trim"]))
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
