#!/usr/bin/env python3
"""Larix mismatch bench: the calibration search on the replica and StrongARM over fixed seeds."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import calibration, spice  # noqa: E402

SEEDS = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 151,
         163, 173, 181, 191, 197, 211, 223, 233, 241, 257, 263, 271, 283, 293, 307)
RESET_CODE = 32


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=8, help="seeds run at once")
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    setup = spice.Setup(args.corner, args.run)
    try:
        figures = run_mismatch(setup, args.workers)
    except (spice.SimulationError, ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
