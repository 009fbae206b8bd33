#!/usr/bin/env python3
"""Larix lane bench: PRBS7 through the transmitter and the package channel in ngspice."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import codes, measure, prbs, spice, waveform  # noqa: E402
from larix.lane import (BIT_RATE, CHECKED_BITS, FIRST_PHASE, LEAD_BITS, LSB_SUPPLY, MAX_LATENCY,  # noqa: E402
                        PROBES, RETURNS, SUPPLIES, UI, lane_deck)


def analyse(bits, data):
    time = data["time"]
    vfar = data["vfar"]
    first = FIRST_PHASE + LEAD_BITS * UI
    sent = bits[LEAD_BITS:LEAD_BITS + CHECKED_BITS]

    fewest, middle = measure.best_sampling(time, vfar, UI, first, sent, MAX_LATENCY)
    center = first + middle * UI

    result = measure.eye(time, vfar, UI, center, sent)
    if result.width > 0:
        center += 0.5 * (result.left + result.right) * UI
    return {
        "bit_errors": fewest,
        "bits_checked": len(sent),
        "latency_ui": middle,
        "center_s": center,
        "eye_height_mv": result.height * 1e3,
        "eye_width_ui": result.width,
    }


def energy(setup, data, window):
    """Total from the supplies, and each block from its own ground return."""
    supplied, by_block = measure.block_energy(data, SUPPLIES, setup.vdd, window[0], window[1], BIT_RATE)
    total = by_block["total"] = supplied["total"]

    # In NRZ the LSB serializer of PAM4 has its tails off, and its phase buffer and mux4 still
    # toggle on the phases, so it is counted in the total and also shown apart
    by_block["without_lsb"] = total - supplied[LSB_SUPPLY]
    return by_block


def mean_current_ma(data, name, window):
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    if not inside.any():
        raise ValueError("no samples inside the current window")
    time = data["time"][inside]
    return float(np.trapezoid(data[name][inside], time) / (time[-1] - time[0]) * 1e3)


def headroom(data, window):
    """Lowest pad and the smallest voltage across each part of the stacks under it."""
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    pick = {name: data[name][inside] for name in ["v(padp)", "v(padn)"] + PROBES}
    if not inside.any():
        raise ValueError("no samples inside the headroom window")
    padp, padn = pick["v(padp)"], pick["v(padn)"]
    stacks = [[pick[probe] for probe in PROBES[first:first + 4]] for first in (0, 4)]
    return {
        "pad_low_v": float(min(padp.min(), padn.min())),
        "main_tail_low_v": float(min(tail.min() for tail, _, _, _ in stacks)),
        "tap_tail_low_v": float(min(tap.min() for _, tap, _, _ in stacks)),
        "cs_vds_low_v": float(min(min((midp - tail).min(), (midn - tail).min()) for tail, _, midp, midn in stacks)),
        "cg_vds_low_v": float(min(min((padp - midp).min(), (padn - midn).min()) for _, _, midp, midn in stacks)),
    }


def lane_codes(setup):
    """The codes that the lane runs on: the calibration RTL's code on the replica at this corner,
    the FFE code that the model chose at ss, and the register defaults of the feedback codes."""
    from larix import calibration, model

    _, found = calibration.calibrate(setup, setup.folder / "calibration")
    settings = dict(codes.defaults(), term=found.code, ffe=model.read_code_file())
    figures = {f"{name}_code": value for name, value in settings.items()}
    figures["cal_fail"] = int(found.cal_fail)
    return settings, figures


# the model is held to the transistor eye at the slow corner
AGREEMENT_CORNERS = ("ss",)


def ami_agreement(setup, settings, height_mv, width_ui):
    """Far-end eye of the lane's bits from the IBIS buffer's step through the channel and the AMI
    filter at the lane's FFE code, against the transistor eye."""
    from larix import ami, ibis, model

    column = ami.IBIS_CORNERS[setup.corner]
    found = ibis.channel_step(ibis.VIEW_FILE, column, setup, setup.folder / "ibis")
    result, _, _ = ami.ami_eye(found.step.time, found.step.value, found.low_v, settings["ffe"], setup.corner)
    return {
        "ami_height_mv": result.height * 1e3,
        "ami_width_ui": result.width,
        "ami_height_error_pct": model.error_pct(result.height * 1e3, height_mv),
        "ami_width_error_pct": model.error_pct(result.width, width_ui),
    }


def run_lane(setup, plot=None):
    from larix import ami, model

    settings, code_figures = lane_codes(setup)
    total = LEAD_BITS + CHECKED_BITS + MAX_LATENCY + 8
    total += -total % 8
    bits = prbs.prbs7(total)
    stop = FIRST_PHASE + total * UI
    deck = setup.folder / "lane.sp"
    deck.write_text(lane_deck(setup, bits, settings, stop))

    # The model's pulse at the lane's codes runs beside the lane, at the corner where the
    # model is held to the transistor eye
    with ThreadPoolExecutor(2) as pool:
        pulse = None
        if setup.corner in AGREEMENT_CORNERS:
            pulse = pool.submit(model.run_pulses, setup, setup.folder / "model", settings, [settings["ffe"]], 1)
        pool.submit(spice.run, deck, setup.folder).result()
        pulse = pulse.result()[settings["ffe"]] if pulse else None
    names = ["vfar", "v(padp)", "v(padn)"] + PROBES + [f"i(vdd_{name})" for name in SUPPLIES]
    names += [f"i(vss_{name})" for name in RETURNS]
    data = waveform.read_wrdata(setup.folder / "lane.dat", names)
    figures = analyse(bits, data)
    # One whole PRBS7 period as the transmitter sends it
    start = FIRST_PHASE + LEAD_BITS * UI
    per_block = energy(setup, data, (start, start + CHECKED_BITS * UI))
    figures["energy_pj_per_bit"] = per_block.pop("total")
    for name, value in per_block.items():
        figures[f"energy_{name}_pj_per_bit"] = value
    window = (start, start + CHECKED_BITS * UI)
    figures["pad_current_ma"] = mean_current_ma(data, "i(vss_dac)", window)
    figures["predriver_current_ma"] = mean_current_ma(data, "i(vss_gm)", window)
    figures["feedback_current_ma"] = mean_current_ma(data, "i(vss_fb)", window)
    figures.update(headroom(data, (start, start + CHECKED_BITS * UI)))
    if pulse is not None:
        figures.update(model.lane_agreement(setup, setup.folder / "model", settings, figures["eye_height_mv"],
                                            figures["eye_width_ui"], pulse=pulse))

    # The views carry the locked corners alone, so a crossing has no AMI figures
    if setup.corner in ami.IBIS_CORNERS:
        figures.update(ami_agreement(setup, settings, figures["eye_height_mv"], figures["eye_width_ui"]))
    figures.update(code_figures)
    if plot:
        measure.plot_eye(data["time"], data["vfar"], UI, figures["center_s"], plot,
                         f"Far-end eye, benches/bench.py lane at {setup.corner}\n{CHECKED_BITS} PRBS7 bits, schematic, "
                         f"driver wire loads x{setup.wiring:g}",
                         count=CHECKED_BITS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["lane", "blocks", "pam4"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="eye plot to write")
    parser.add_argument("--workers", type=int, default=spice.WORKERS, help="ngspice runs at once (blocks)")
    parser.add_argument("--wiring", type=float, default=spice.DRIVER_WIRING,
                        help="scale of the driver and feedback cells' wire loads")
    parser.add_argument("--term-code", type=int, help="pam4: run on this term code, not the one calibrated here")
    parser.add_argument("--trim-code", type=int, help="pam4: run on this trim code, not the one trained here")
    args = parser.parse_args(argv)
    held = None
    if (args.term_code is None) != (args.trim_code is None):
        parser.error("--term-code and --trim-code go together")
    if args.term_code is not None:
        if args.bench != "pam4":
            parser.error("held codes are for the pam4 bench")
        held = {"term": args.term_code, "trim": args.trim_code}
    if args.bench == "blocks":
        import blocks
        return blocks.main(["--corner", args.corner, "--run", args.run or "", "--workers", str(args.workers),
                            "--wiring", str(args.wiring)])
    if not args.run:
        parser.error("--run is needed outside signoff")
    setup = spice.Setup(args.corner, args.run, wiring=args.wiring)
    if args.bench == "pam4":
        import pam4_lane
        return spice.print_figures(lambda: pam4_lane.run_pam4(setup, args.plot, held), setup.folder)
    return spice.print_figures(lambda: run_lane(setup, args.plot), setup.folder)


if __name__ == "__main__":
    sys.exit(main())
