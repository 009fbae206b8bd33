#!/usr/bin/env python3
"""Larix lane bench: PRBS7 through the transmitter and the package channel in ngspice."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import codes, measure, prbs, spice, waveform  # noqa: E402

BIT_RATE = 16e9
UI = 1 / BIT_RATE
LANE_PERIOD = 8 * UI
CLOCK_PERIOD = 2 * UI

# Bench timing, all from the first rise of c0 at the bench's phase sources
FIRST_PHASE = 200e-12

# The lanes change at the rise of c90, in the middle of the mux4's launch window
LANE_LAUNCH = 125e-12

# E and O reach the retiming latches about 63 ps after a phase edge at tt, so a clock that
# rises 90 ps after c0 puts their change in the middle of its low half. One value serves
# every corner, as a fixed clock phase would on silicon.
CLOCK_DELAY = 90e-12

LEAD_BITS = 48
CHECKED_BITS = 127
MAX_LATENCY = 40

CMOS_EDGE = 20e-12
CLOCK_EDGE = 15e-12
CMOS_SOURCE_OHM = 100
CLOCK_SOURCE_OHM = 50
CODE_SOURCE_OHM = 1000
CLOCK_SWING = 0.25
REFERENCE_CURRENT = 100e-6

SUPPLIES = ["bias", "qbuf", "mux4", "cmos2cml", "ckbuf", "latch", "mux2", "dly", "gm", "fb", "shift", "out"]

# stack nodes under the pads (DR1, DR13)
PROBES = ["v(xtx.mtail)", "v(xtx.ftail)", "v(xtx.midp)", "v(xtx.midn)"]

TOP = ROOT / "tx" / "larix_tx.sp"
CHANNEL = [ROOT / "channel" / "package_trace.sp", ROOT / "channel" / "pads.sp"]


def pwl_bits(name, node, bits, start, period, edge, low, high):
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start + index * period
            points.append((t, level))
            points.append((t + edge, target))
            level = target
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"V{name} {node} 0 pwl({text})\n"


def lane_sources(bits, vdd):
    lanes = prbs.lanes_from_serial(bits, 8)
    text = ""
    for index, lane in enumerate(lanes):
        # The first value holds until the first launch, so the lane starts settled
        text += pwl_bits(f"lane{index}", f"lane{index}_src", lane, FIRST_PHASE + LANE_LAUNCH, LANE_PERIOD,
                         CMOS_EDGE, 0.0, vdd)
        text += f"Rlane{index} lane{index}_src l{index} {CMOS_SOURCE_OHM}\n"
    return text


def phase_sources(vdd):
    """The four phases, each starting at the level it has in steady state, so the muxes start consistent."""
    text = ""
    width = (LANE_PERIOD / 2 - CMOS_EDGE) * 1e12
    for index, degrees in enumerate((0, 90, 180, 270)):
        rise = (FIRST_PHASE + index * LANE_PERIOD / 4 - CMOS_EDGE / 2) % LANE_PERIOD
        fall = (rise + LANE_PERIOD / 2) % LANE_PERIOD
        first, start, end = (rise, 0, vdd) if rise < fall else (fall, vdd, 0)
        text += (f"Vphase{degrees} p{degrees}_src 0 pulse({start} {end} {first * 1e12:.3f}p {CMOS_EDGE * 1e12:.1f}p "
                 f"{CMOS_EDGE * 1e12:.1f}p {width:.3f}p {LANE_PERIOD * 1e12:.1f}p)\n")
        text += f"Rphase{degrees} p{degrees}_src p{degrees} {CMOS_SOURCE_OHM}\n"
    return text


def clock_sources(vdd):
    high, low = vdd, vdd - CLOCK_SWING
    delay = FIRST_PHASE + CLOCK_DELAY - CLOCK_EDGE / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    text = (f"Vckp ckp_src 0 pulse({low} {high} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
            f"{width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.1f}p)\n")
    text += (f"Vckn ckn_src 0 pulse({high} {low} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
             f"{width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.1f}p)\n")
    text += f"Rckp ckp_src ckinp {CLOCK_SOURCE_OHM}\nRckn ckn_src ckinn {CLOCK_SOURCE_OHM}\n"
    return text


def code_sources(settings, vdd):
    text = ""
    for node, bit in codes.code_nodes(settings):
        text += f"Vcode_{node} {node}_src 0 {vdd if bit else 0}\nRcode_{node} {node}_src {node} {CODE_SOURCE_OHM}\n"
    return text


def lane_deck(setup, bits, settings, stop, wireload=1):
    vdd = setup.vdd
    supplies = "".join(f"Vdd_{name} vdd_{name} 0 {vdd}\n" for name in SUPPLIES)
    # The reference current comes from the bias block's own supply, so energy counts it
    reference = f"Iref vdd_bias iref {REFERENCE_CURRENT}\nRref vdd_bias iref 1meg\n"
    ports = " ".join(f"l{i}" for i in range(8)) + " p0 p90 p180 p270 ckinp ckinn iref " + codes.top_ports()
    ports += " padp padn " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0"
    currents = " ".join(f"i(vdd_{name})" for name in SUPPLIES)
    includes = "".join(f".include {path}\n" for path in [TOP, *CHANNEL])
    return f"""* Larix lane, PRBS7 through the package channel
{setup.header}
.param wireload={wireload}
* The operating point of the whole lane fails to converge at ff, although no node lacks a DC
* path, so 1 Gohm to ground is added on every node. It leaks under 1 nA a node.
.options rshunt=1e9
{setup.cells}
{includes}
{supplies}{reference}
{phase_sources(vdd)}{clock_sources(vdd)}{lane_sources(bits, vdd)}{code_sources(settings, vdd)}
Xtx {ports} larix_tx
Xchannel padp padn farp farn 0 package_channel
Xreceiver farp farn 0 receiver_input

.control
tran 1p {stop * 1e12:.1f}p 0 1p
let vfar = v(farp) - v(farn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lane.dat vfar v(padp) v(padn) {" ".join(PROBES)} {currents}
echo "larix run complete"
.endc
.end
"""


def analyse(bits, data):
    time = data["time"]
    vfar = data["vfar"]
    first = FIRST_PHASE + LEAD_BITS * UI
    sent = bits[LEAD_BITS:LEAD_BITS + CHECKED_BITS]

    # latency scan over 64 phases a UI
    offsets = []
    for phase in np.arange(64) / 64:
        received = measure.recover_bits(time, vfar, UI, first + phase * UI, CHECKED_BITS + MAX_LATENCY - 1)
        found = measure.align(sent, received, MAX_LATENCY)
        offsets.append((found.latency + phase, found.errors))
    fewest = min(errors for _, errors in offsets)
    passing = sorted(offset for offset, errors in offsets if errors == fewest)

    # middle of the run of best phases that holds the most of them
    runs = [[passing[0]]]
    for offset in passing[1:]:
        if offset - runs[-1][-1] <= 1.5 / 64:
            runs[-1].append(offset)
        else:
            runs.append([offset])
    run = max(runs, key=len)
    middle = 0.5 * (run[0] + run[-1])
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
    currents = {name: data[f"i(vdd_{name})"] for name in SUPPLIES}
    volts = {name: setup.vdd for name in SUPPLIES}
    return measure.energy_pj_per_bit(data["time"], currents, volts, window[0], window[1], BIT_RATE)


def headroom(data, window):
    """Lowest pad and the smallest voltage across each part of the stacks under it."""
    inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
    pick = {name: data[name][inside] for name in ["v(padp)", "v(padn)"] + PROBES}
    if not inside.any():
        raise ValueError("no samples inside the headroom window")
    tail = pick["v(xtx.mtail)"]
    return {
        "pad_low_v": float(min(pick["v(padp)"].min(), pick["v(padn)"].min())),
        "main_tail_low_v": float(tail.min()),
        "tap_tail_low_v": float(pick["v(xtx.ftail)"].min()),
        "cs_vds_low_v": float(min((pick["v(xtx.midp)"] - tail).min(), (pick["v(xtx.midn)"] - tail).min())),
        "cg_vds_low_v": float(min((pick["v(padp)"] - pick["v(xtx.midp)"]).min(),
                                  (pick["v(padn)"] - pick["v(xtx.midn)"]).min())),
    }


def run_lane(setup, plot=None):
    settings = codes.defaults()
    total = LEAD_BITS + CHECKED_BITS + MAX_LATENCY + 8
    total += -total % 8
    bits = prbs.prbs7(total)
    stop = FIRST_PHASE + total * UI
    deck = setup.folder / "lane.sp"
    deck.write_text(lane_deck(setup, bits, settings, stop))
    spice.run(deck, setup.folder)
    names = ["vfar", "v(padp)", "v(padn)"] + PROBES + [f"i(vdd_{name})" for name in SUPPLIES]
    data = waveform.read_wrdata(setup.folder / "lane.dat", names)
    figures = analyse(bits, data)
    # One whole PRBS7 period as the transmitter sends it
    start = FIRST_PHASE + LEAD_BITS * UI
    per_block = energy(setup, data, (start, start + CHECKED_BITS * UI))
    figures["energy_pj_per_bit"] = per_block.pop("total")
    for name, value in per_block.items():
        figures[f"energy_{name}_pj_per_bit"] = value
    figures.update(headroom(data, (start, start + CHECKED_BITS * UI)))
    if plot:
        measure.plot_eye(data["time"], data["vfar"], UI, figures["center_s"], plot,
                         f"Far-end eye, benches/bench.py lane at {setup.corner}, {CHECKED_BITS} PRBS7 bits, transistors",
                         count=CHECKED_BITS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="eye plot to write")
    args = parser.parse_args(argv)
    if not args.run:
        parser.error("--run is needed outside signoff")
    setup = spice.Setup(args.corner, args.run)
    try:
        figures = run_lane(setup, args.plot)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
