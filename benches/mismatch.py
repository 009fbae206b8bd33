#!/usr/bin/env python3
"""Larix mismatch bench: the calibration search, the level comparator and the boost loops over fixed seeds."""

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

from larix import calibration, codes, level_sense, spice  # noqa: E402
from larix.lane import CHANNEL, REFERENCE_CURRENT  # noqa: E402

SEEDS = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 151,
         163, 173, 181, 191, 197, 211, 223, 233, 241, 257, 263, 271, 283, 293, 307)
RESET_CODE = 32

# The pads of the level training sit near vdd - 0.2 V.
LEVEL_BELOW_VDD = 0.2


class CalibrationFailed(RuntimeError):
    pass


def search(table, folder):
    from larix import rtl
    found = rtl.calibrate(table.up, folder, reset_code=RESET_CODE)
    if found.cal_fail:
        raise CalibrationFailed(f"cal_fail raised in {folder}")
    return found.code


def mirror_ratio(table, code):
    return table.replica_current_a[code] / table.reference_current_a[code]


def run_mismatch(setup, workers):
    folder = setup.folder

    # no mismatch
    nominal = calibration.replica_table(setup, folder / "nominal")
    calibration.write_table(nominal, folder / "nominal" / "table.txt", f"benches/mismatch.py at {setup.corner}")
    code = search(nominal, folder / "nominal")
    resistance = nominal.resistance_ohm

    def one_seed(seed):
        place = folder / f"seed{seed}"
        table = calibration.replica_table(setup, place, calibration.draw_offsets(seed, setup.cells))
        calibration.write_table(table, place / "table.txt", f"benches/mismatch.py at {setup.corner}, seed {seed}")
        return table, search(table, place)

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one_seed, SEEDS))

    codes = [found for _, found in results]
    shifts = [calibration.calibrated_shift(resistance, found, code) for found in codes]
    offsets = [calibration.comparator_offset_v(table) for table, _ in results]
    mirrors = [mirror_ratio(table, found) / mirror_ratio(nominal, found) - 1.0 for table, found in results]

    return {
        "cal_shift_pct": 100 * calibration.three_sigma(shifts),
        "seeds": len(SEEDS),
        "mirror_error_pct": 100 * calibration.three_sigma(mirrors),
        "offset_3sigma_mv": 1e3 * calibration.three_sigma(offsets),
        "cal_code": code,
        "cal_resistance_ohm": resistance[code],
        "untrimmed_resistance_ohm": resistance[RESET_CODE],
        "nominal_offset_mv": 1e3 * calibration.comparator_offset_v(nominal),
        "cal_code_min": min(codes),
        "cal_code_max": max(codes),
        "cal_shift_max_pct": 100 * float(np.max(np.abs(shifts))),
        "mirror_current_ma": 1e3 * nominal.replica_current_a[code],
        "trip_drop_mv": 1e3 * nominal.replica_current_a[code] * resistance[code] * calibration.RATIO,
    }


def run_level(setup, workers):
    """Trip of level_sense with no mismatch and at each seed, from the comparator's own draws."""
    folder = setup.folder / "level"
    common_mode = setup.vdd - LEVEL_BELOW_VDD
    nominal = level_sense.trip_v(setup, folder / "nominal", common_mode)
    after_high = level_sense.trip_v(setup, folder / "nominal", common_mode, after_high=True)

    def one_seed(seed):
        offsets = level_sense.draw_offsets(seed, setup.cells)
        return level_sense.trip_v(setup, folder / f"seed{seed}", common_mode, offsets)

    with ThreadPoolExecutor(workers) as pool:
        trips = list(pool.map(one_seed, SEEDS))
    return nominal, after_high, trips


def level_figures(nominal, after_high, trips):
    deviations = [trip - nominal for trip in trips]
    return {
        "level_offset_3sigma_mv": 1e3 * calibration.three_sigma(deviations),
        "level_nominal_offset_mv": 1e3 * nominal,
        "level_offset_max_mv": 1e3 * float(np.max(np.abs(deviations))),
        "level_seeds": len(trips),
        "level_hysteresis_mv": 1e3 * (nominal - after_high) / 2,
    }


LEVEL_TABLES = ROOT / "tests" / "cases" / "level_tables.json"


def trained_rlm(corner, nominal, three_sigma, folder, tables=LEVEL_TABLES):
    """Lowest RLM of the static levels at the codes that larix_level_cal trains to with the
    level comparator's trip 3 sigma either side of its nominal.

    The static levels of each trim code come from the level tables that the pam4 bench's
    generator wrote, so this bench runs no operating point of the whole transmitter.
    """
    import json

    import pam4_lane
    from larix import pam4

    document = json.loads(Path(tables).read_text())
    levels = np.asarray(document["corners"][corner]["levels_mv"], dtype=float) * 1e-3
    if levels.shape != (pam4_lane.TRIM_CODES, 4) or not np.all(np.isfinite(levels)):
        raise ValueError(f"the level table of {corner} in {tables} is not {pam4_lane.TRIM_CODES} rows of four levels")
    means = np.array([[pam4_lane.pattern_mean(row, pam4_lane.PATTERN_A), pam4_lane.pattern_mean(row, pam4_lane.PATTERN_B)]
                      for row in levels])
    figures = {}
    for sign, name in ((1, "high"), (-1, "low")):
        found = pam4_lane.trained_code(means, nominal + sign * three_sigma, Path(folder) / f"logic_{name}")
        if found.level_fail:
            raise RuntimeError(f"the level training failed with the trip 3 sigma {name}")
        figures[f"level_code_3sigma_{name}"] = found.code
        figures[f"level_rlm_3sigma_{name}"] = pam4.rlm(levels[found.code])
    figures["level_rlm_at_3sigma"] = min(figures["level_rlm_3sigma_high"], figures["level_rlm_3sigma_low"])
    return figures


# Boost loops of the output cell

# A loop's offset moves its stack's tail and, through the sinks' output conductance, the
# stack's current, so an offset between the two tails is an error of the LSB weight. The loop
# deck holds the output cell on static gate sources and reads the pad difference with both
# segments driving one way (pp), then with the LSB segment flipped (pm).
# The bias cell's replica of the sinks and its drain loop set the pad current of both stacks, so
# their draws move the outer level and leave the weight nearly alone.
LOOP_CELLS = ("cscg", "bias")
LOOP_SEED_TAG = 7
LOOP_FFE_CODE = 3

# gm3 high and low, then tap high and low, from the blocks bench's PRBS runs. At ss the released
# CS device leaks, so there the figure grows with the gm3 low level, by about half for 30 mV.
GATE_LEVELS = {
    "tt": (0.541, 0.161, 0.500, 0.287),
    "ss": (0.612, 0.224, 0.470, 0.270),
    "ff": (0.514, 0.140, 0.528, 0.305),
}

LOOP_STATES = ("pp", "pm")
LOOP_NODES = ("mtail", "ltail", "cgate", "lcgate", "padp", "padn")


class LoopError(ValueError):
    pass


def gate_levels(corner):
    try:
        return GATE_LEVELS[corner]
    except KeyError:
        raise LoopError(f"no gm3 and tap levels for corner {corner}") from None


def loop_sources(levels, lsb_sign):
    """Gate sources of both segments. The MSB segment pulls padn and its tap padp, as on a long
    run of one symbol, and the LSB segment does the same with lsb_sign 1 and the reverse with -1."""
    gate_high, gate_low, tap_high, tap_low = levels
    values = {"inp": gate_high, "inn": gate_low, "tapp": tap_high, "tapn": tap_low}
    flip = {"p": "n", "n": "p"}
    for name, value in list(values.items()):
        side = name[-1] if lsb_sign > 0 else flip[name[-1]]
        values["l" + name] = values[name[:-1] + side]
    return values


def loop_deck(setup, cells, term_code, levels=None):
    vdd = setup.vdd
    levels = levels or gate_levels(setup.corner)
    # the trim stays at the register's reset code, a weight of one
    settings = dict(codes.defaults(), term=term_code, ffe=LOOP_FFE_CODE, mode=codes.MODES["pam4"])
    pins = "".join(f"Vcode_{pin} {pin} 0 {vdd * bit}\n" for pin, bit in codes.code_nodes(settings)
                   if pin.startswith(("term", "ffe", "mode", "trim")))
    term = " ".join(f"term_c{bit}" for bit in range(6))
    first = loop_sources(levels, 1)
    sources = "".join(f"Vg{node} {node} 0 {value:.5f}\n" for node, value in first.items())
    flipped = {node: value for node, value in loop_sources(levels, -1).items() if node.startswith("l")}

    control = []
    for state in LOOP_STATES:
        if state == "pm":
            control += [f"alter vg{node} = {value:.5f}" for node, value in flipped.items()]
        control += ["op", f"let v_{state} = v(padp) - v(padn)", f'echo "v_{state} = $&v_{state}"']
        control += [f'echo "{node}_{state}_v = $&v({node})"' for node in LOOP_NODES]
    return f"""* Larix mismatch, boost loops of the output cell
{setup.header}
.param wireload=1
* The plain Newton start now and then stops on a singular matrix before ngspice falls back to
* gmin stepping, so the operating point starts with gmin stepping.
.options rshunt=1e9 noopiter
{cells}
.include {CHANNEL[1]}
Vdd vdd 0 {vdd}
Iref vdd iref {REFERENCE_CURRENT:g}
Xbias iref nbias pbias nswing vdd 0 bias
{pins}
* gm3 and tap levels
{sources}
Xcscg inp inn linp linn midp midn lmidp lmidn padp padn mtail ltail cgate lcgate nbias pbias vdd 0 cscg wiring={setup.wiring}
Xleg tapp tapn padp padn ftail vdd 0 ffe_leg wiring={setup.wiring}
Xlegl ltapp ltapn padp padn lftail vdd 0 ffe_leg fins=133 wiring={setup.wiring}
Xdac ffe_t0 ffe_t1 ffe_t2 mode mtail ltail ftail lftail iref vdd 0 tap_dac wiring={setup.wiring}
Xtrim trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 ltail iref 0 lsb_trim wiring={setup.wiring}
Xtermp padp {term} vdd term wiring={setup.wiring}
Xtermn padn {term} vdd term wiring={setup.wiring}
Xreceiver padp padn 0 receiver_input
.control
{chr(10).join(control)}
echo "larix run complete"
.endc
.end
"""


def read_level(text, name):
    """One level the loop deck printed, which must be there once and be a finite number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LoopError(f"the loop deck printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise LoopError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise LoopError(f"{name} = {found[0]} is not a finite number")
    return value


def lsb_weight(v_pp, v_pm):
    """2 I_LSB / I_MSB from the pad differences with the segments alike (pp) and opposed (pm)."""
    for name, value in (("v_pp", v_pp), ("v_pm", v_pm)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"{name} = {value!r} is not a finite number")
    if not 0 < v_pm < v_pp:
        raise LoopError(f"the levels {v_pp:g} and {v_pm:g} V are not an outer and an inner level of one sign")
    return 2 * (v_pp - v_pm) / (v_pp + v_pm)


def loop_levels(setup, folder, term_code, offsets=None, levels=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = calibration.apply_offsets(setup.cells, offsets) if offsets else setup.cells
    path = folder / "loops.sp"
    path.write_text(loop_deck(setup, cells, term_code, levels))
    text = spice.run(path, folder)
    names = [f"v_{state}" for state in LOOP_STATES]
    names += [f"{node}_{state}_v" for state in LOOP_STATES for node in LOOP_NODES]
    return {name: read_level(text, name) for name in names}


def draw_loop_offsets(seed, cells):
    generator = np.random.default_rng([seed, LOOP_SEED_TAG])
    return calibration.cell_offsets(generator, cells, LOOP_CELLS)


def run_loops(setup, workers, term_code):
    """The output cell's levels with no mismatch and at each seed, with the cscg draws."""
    folder = setup.folder / "loops"
    nominal = loop_levels(setup, folder / "nominal", term_code)

    def one_seed(seed):
        return loop_levels(setup, folder / f"seed{seed}", term_code, draw_loop_offsets(seed, setup.cells))

    with ThreadPoolExecutor(workers) as pool:
        seeds = list(pool.map(one_seed, SEEDS))
    return nominal, seeds


def loop_figures(nominal, seeds):
    weight = lsb_weight(nominal["v_pp"], nominal["v_pm"])
    errors = [lsb_weight(levels["v_pp"], levels["v_pm"]) / weight - 1 for levels in seeds]
    return {
        "loop_weight_error_pct": 100 * calibration.three_sigma(errors),
        "loop_weight_error_max_pct": 100 * float(np.max(np.abs(errors))),
        "loop_seeds": len(errors),
        "loop_weight_nominal": weight,
        "loop_outer_level_error_pct": 100 * calibration.three_sigma(
            [levels["v_pp"] / nominal["v_pp"] - 1 for levels in seeds]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=spice.WORKERS, help="seeds run at once")
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    setup = spice.Setup(args.corner, args.run)

    def measure():
        figures = run_mismatch(setup, args.workers)
        figures.update(loop_figures(*run_loops(setup, args.workers, figures["cal_code"])))
        nominal, after_high, trips = run_level(setup, args.workers)
        figures.update(level_figures(nominal, after_high, trips))
        three_sigma = figures["level_offset_3sigma_mv"] * 1e-3
        figures.update(trained_rlm(setup.corner, nominal, three_sigma, setup.folder / "training"))
        return figures

    return spice.print_figures(measure, setup.folder)


if __name__ == "__main__":
    sys.exit(main())
