#!/usr/bin/env python3
"""Larix mismatch bench: the calibration search and the level comparator over fixed seeds."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from larix import calibration, level_sense, spice  # noqa: E402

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
        nominal, after_high, trips = run_level(setup, args.workers)
        figures.update(level_figures(nominal, after_high, trips))
        three_sigma = figures["level_offset_3sigma_mv"] * 1e-3
        figures.update(trained_rlm(setup.corner, nominal, three_sigma, setup.folder / "training"))
        return figures

    return spice.print_figures(measure, setup.folder)


if __name__ == "__main__":
    sys.exit(main())
