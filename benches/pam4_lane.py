"""PAM4 bench: PRBS7 symbols at 16 GBd through the transmitter and the package channel."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import codes, measure, pam4, prbs, spice, waveform  # noqa: E402
from larix.lane import (CHANNEL, FIRST_PHASE, MUX4, PROBES, RETURNS, SUPPLIES, TOP, UI, deck_head,  # noqa: E402
                        lane_deck, transmitter)

SYMBOL_RATE = 16e9
BIT_RATE = 2 * SYMBOL_RATE

# the MSB and LSB main muxes, where their data meet pam4_sum
MUX_PROBES = ["v(xtx.mainp)", "v(xtx.mainn)", "v(xtx.lsbp)", "v(xtx.lsbn)"]

LEAD_SYMBOLS = 24
CHECKED_SYMBOLS = 127
MAX_LATENCY = 16

TRIM_CODES = 32

# The LSB weight is one unit near code 5, so code 5 is the drive with no trim
NOMINAL_TRIM = 5

# The static levels come from operating points with the clocks standing still. Each latch
# then holds a state of either sign, so a small current into one side of every latch output
# picks it, as in the blocks bench.
TILT_A = 60e-6
MSB_LATCHES = ["ern", "orn", "e2n", "o2n"]
LSB_LATCHES = ["lern", "lorn", "le2n", "lo2n"]


def symbol_bits(symbol):
    """MSB and LSB lane bits of a level, which is 2 msb + lsb."""
    return symbol >> 1, symbol & 1


def levels_deck(setup, settings, trims):
    """Operating points of the transmitter into the far-end 100 ohm, each symbol at each trim code.

    The tap is off. At the sampling instant every earlier symbol is as likely as its negative,
    so the mean level of a symbol is the main path's alone, and the static levels must leave the
    tap's share out too.
    """
    steps = []
    for trim in trims:
        chosen = dict(settings, trim=trim, ffe=0)
        for symbol in range(4):
            msb, lsb = symbol_bits(symbol)
            steps += [f"alter vcode_{node} = {setup.vdd * bit}" for node, bit in codes.code_nodes(chosen)]
            steps += [f"alter itilt_{node} = {TILT_A if msb == 0 else -TILT_A}" for node in MSB_LATCHES]
            steps += [f"alter itilt_{node} = {TILT_A if lsb == 0 else -TILT_A}" for node in LSB_LATCHES]
            steps += ["op", f'echo "level trim {trim} symbol {symbol}"', "print v(padp)-v(padn)"]
    tilts = "".join(f"Itilt_{node} 0 xtx.{node} {TILT_A}\n" for node in MSB_LATCHES + LSB_LATCHES)
    control = "\n".join(steps)
    return f"""{deck_head(setup, "Larix PAM4 static levels at the pads", [MUX4, TOP, CHANNEL[1]])}
{transmitter(setup, [0] * 8, dict(settings, trim=trims[0], ffe=0))}
* pads and the receiving chip's input, no channel
Cpadp padp 0 {{200f*cfac}}
Cpadn padn 0 {{200f*cfac}}
Xreceiver padp padn 0 receiver_input
{tilts}
.control
{control}
echo "larix run complete"
.endc
.end
"""


LEVEL_LINE = re.compile(r"^level trim (\d+) symbol (\d)\s*\n\s*v\(padp\)-v\(padn\) = (\S+)", re.MULTILINE)


def read_levels(text, trims):
    """The four pad levels at each trim code, from the operating points' log."""
    found = {}
    for match in LEVEL_LINE.finditer(text):
        found[(int(match.group(1)), int(match.group(2)))] = float(match.group(3))
    levels = {}
    for trim in trims:
        missing = [symbol for symbol in range(4) if (trim, symbol) not in found]
        if missing:
            raise ValueError(f"no pad level for symbol {missing[0]} at trim code {trim}")
        levels[trim] = np.array([found[(trim, symbol)] for symbol in range(4)])
    return levels


def static_levels(setup, settings, trims, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "levels.sp"
    path.write_text(levels_deck(setup, settings, trims))
    spice.run(path, folder)
    return read_levels((folder / "levels.log").read_text(errors="replace"), trims)


def levels_at(setup, settings, trims, folder):
    """Static levels at each code, one ngspice run a code, run side by side."""
    levels = {}
    if not trims:
        return levels
    with ThreadPoolExecutor(len(trims)) as pool:
        runs = [pool.submit(static_levels, setup, settings, [code], Path(folder) / f"code{code}") for code in trims]
        for run in runs:
            levels.update(run.result())
    return levels


def spacing_gap(levels):
    """Mean outer spacing less the inner spacing; the trim code that makes it zero equalises them."""
    spacings = np.diff(levels)
    if not np.all(spacings > 0):
        raise ValueError(f"the static levels {np.round(levels * 1e3, 1).tolist()} mV do not rise with the symbol")
    return 0.5 * (spacings[0] + spacings[2]) - spacings[1]


def pick_trim(setup, settings, folder, extra=()):
    """The trim code whose static pad levels are most evenly spaced, and the levels at each code run.

    The LSB tail is a current DAC, so the gap between outer and inner spacing moves nearly
    straight with the code. It is found at both ends of the range, the code is read off the
    straight line between them, and that code is run for its levels. extra names more codes
    to run beside the ends.
    """
    ends = [0, TRIM_CODES - 1]
    levels = levels_at(setup, settings, sorted(set(ends) | set(extra)), folder)
    low, high = spacing_gap(levels[ends[0]]), spacing_gap(levels[ends[1]])
    saturated = int(not low < 0 < high)
    estimate = 0.0 if high == low else float(np.clip(-low * (TRIM_CODES - 1) / (high - low), 0, TRIM_CODES - 1))
    best = int(round(estimate))
    levels.update(levels_at(setup, settings, [best] if best not in levels else [], folder))
    return best, levels, saturated


def dc_figures(levels, trim, prefix=""):
    """The four static levels and their RLM at the chosen code, and, where the untrimmed code
    was run, the compression of the outer levels against the line through the inner ones."""
    chosen = levels[trim]
    figures = {f"{prefix}dc_level{symbol}_mv": value * 1e3 for symbol, value in enumerate(chosen)}
    figures[f"{prefix}dc_rlm"] = pam4.rlm(chosen)
    if NOMINAL_TRIM in levels:
        figures[f"{prefix}dc_compression_pct"] = measure.outer_compression(levels[NOMINAL_TRIM]).worst_pct
    return figures


def transmitter_codes(setup):
    """The termination code that calibration finds at this corner and the FFE code that the
    model chose at ss, with the register defaults of the feedback codes."""
    from larix import calibration, model

    _, found = calibration.calibrate(setup, setup.folder / "calibration")
    settings = dict(codes.defaults(), term=found.code, ffe=model.read_code_file(), mode=codes.MODES["pam4"])
    return settings, int(found.cal_fail)


def symbol_stream():
    total = LEAD_SYMBOLS + CHECKED_SYMBOLS + MAX_LATENCY + 8
    total += -total % 8
    return pam4.symbols_from_bits(prbs.prbs7(2 * total))


def analyse(symbols, data):
    time, vfar = data["time"], data["vfar"]
    first = FIRST_PHASE + LEAD_SYMBOLS * UI
    sent = symbols[LEAD_SYMBOLS:LEAD_SYMBOLS + CHECKED_SYMBOLS]
    errors, offset = pam4.best_sampling(time, vfar, UI, first, sent, MAX_LATENCY)
    center = first + offset * UI
    samples = pam4.recover(time, vfar, UI, center, CHECKED_SYMBOLS)
    levels = pam4.mean_levels(samples, sent)
    found = pam4.eyes(time, vfar, UI, center, sent, levels)
    figures = {
        "symbol_errors": errors,
        "symbols_checked": len(sent),
        "latency_ui": offset,
        "center_s": center,
        "rlm": found.rlm,
        "eye_height_mv": found.height * 1e3,
        "eye_width_ui": found.width,
    }
    for index, result in enumerate(found.eyes):
        figures[f"eye{index}_height_mv"] = result.height * 1e3
        figures[f"eye{index}_width_ui"] = result.width
    for symbol, level in enumerate(levels):
        figures[f"level{symbol}_mv"] = level * 1e3
    return figures, found


def energy(setup, data, window):
    currents = {name: data[f"i(vdd_{name})"] for name in SUPPLIES}
    volts = {name: setup.vdd for name in SUPPLIES}
    return measure.energy_pj_per_bit(data["time"], currents, volts, window[0], window[1], BIT_RATE)["total"]


def skew(data, window):
    """Mean time from each main-mux crossing to the LSB-mux crossing in the same UI."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    msb_times, _ = measure.crossings(time[inside], (data["v(xtx.mainp)"] - data["v(xtx.mainn)"])[inside])
    lsb_times, _ = measure.crossings(time[inside], (data["v(xtx.lsbp)"] - data["v(xtx.lsbn)"])[inside])
    delays = []
    for instant in msb_times:
        near = np.abs(lsb_times - instant) < 0.5 * UI
        if np.count_nonzero(near) == 1:
            delays.append(lsb_times[near][0] - instant)
    if len(delays) < 8:
        raise ValueError(f"only {len(delays)} MSB and LSB crossings share a UI")
    return float(np.mean(delays))


def run_pam4(setup, plot=None):
    settings, cal_fail = transmitter_codes(setup)
    trim, levels, saturated = pick_trim(setup, settings, setup.folder / "levels")
    settings["trim"] = trim

    symbols = symbol_stream()
    msb, lsb = pam4.lanes_from_symbols(symbols)
    stop = FIRST_PHASE + symbols.size * UI
    deck = setup.folder / "pam4.sp"
    deck.write_text(lane_deck(setup, msb, settings, stop, lsb_bits=lsb, data="pam4.dat", extra_vectors=MUX_PROBES,
                              title="Larix PAM4, PRBS7 symbols through the package channel"))
    spice.run(deck, setup.folder)

    names = ["vfar", "v(padp)", "v(padn)"] + PROBES + MUX_PROBES
    names += [f"i(vdd_{name})" for name in SUPPLIES] + [f"i(vss_{name})" for name in RETURNS]
    data = waveform.read_wrdata(setup.folder / "pam4.dat", names)
    figures, found = analyse(symbols, data)
    start = FIRST_PHASE + LEAD_SYMBOLS * UI
    window = (start, start + CHECKED_SYMBOLS * UI)
    figures["energy_pj_per_bit"] = energy(setup, data, window)
    figures["msb_lsb_skew_ps"] = skew(data, window) * 1e12
    figures.update(dc_figures(levels, trim))
    figures.update(term_code=settings["term"], ffe_code=settings["ffe"], trim_code=trim, cal_fail=cal_fail,
                   trim_saturated=saturated)
    # No level training exists yet, so no code was trained before the run
    figures["level_fail"] = 1
    if plot:
        measure.plot_eye(data["time"], data["vfar"], UI, figures["center_s"], plot,
                         f"Far-end PAM4 eye, benches/bench.py pam4 at {setup.corner}\n{CHECKED_SYMBOLS} PRBS7 "
                         f"symbols at 16 GBd, trim code {trim}, schematic, driver wire loads x{setup.wiring:g}",
                         count=CHECKED_SYMBOLS)
    return figures
