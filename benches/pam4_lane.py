"""PAM4 bench: PRBS7 symbols at 16 GBd through the transmitter and the package channel."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larix import codes, measure, pam4, prbs, spice, waveform  # noqa: E402
from larix.lane import (CHANNEL, DRIVER_FILES, DRIVER_PATH, FIRST_PHASE, PROBES, RETURNS, SUPPLIES, UI,  # noqa: E402
                        deck_head, driver, lane_deck)

SYMBOL_RATE = 16e9
BIT_RATE = 2 * SYMBOL_RATE
WORD_CLOCK_S = 2e-9

# the MSB and LSB main muxes, whose data enter the two segments' gm1
MUX_PROBES = [f"v({DRIVER_PATH}.{node})" for node in ("mainp", "mainn", "lsbp", "lsbn")]

LEAD_SYMBOLS = 24
CHECKED_SYMBOLS = 127
MAX_LATENCY = 16

TRIM_CODES = 32

# the model is held to the transistor eye at the slow corner
AGREEMENT_CORNERS = ("ss",)

# the level training's symbol patterns
PATTERN_A = (3, 1, 1, 1)
PATTERN_B = (0, 2, 2, 2)

# Code 15 gives the LSB stack its third of the tail current, a weight of one, so it is the
# drive with no trim and the register's reset code
NOMINAL_TRIM = 15

# The static levels come from operating points with the clocks standing still. Each latch
# then holds a state of either sign, so a small current into one side of every latch output
# picks it, as in the blocks bench.
TILT_A = 60e-6
MAIN_LATCHES = {"msb": ["ern", "orn"], "lsb": ["lern", "lorn"]}
POST_LATCHES = {"msb": ["e2n", "o2n"], "lsb": ["le2n", "lo2n"]}
LATCHES = [node for group in (MAIN_LATCHES, POST_LATCHES) for nodes in group.values() for node in nodes]

# A state is the symbol on the main path and the one before it on the tap. The held states give
# the static levels, and the training patterns' four UIs are (3|1), (1|3), (1|1), (1|1) and
# (0|2), (2|0), (2|2), (2|2).
HELD = tuple((symbol, symbol) for symbol in range(4))
PATTERN_STATES = ((3, 1), (1, 3), (1, 1), (0, 2), (2, 0), (2, 2))
STATES = tuple(sorted(set(HELD) | set(PATTERN_STATES)))


def symbol_bits(symbol):
    """MSB and LSB lane bits of a level, which is 2 msb + lsb."""
    return symbol >> 1, symbol & 1


def held_steps(setup, settings, symbol, previous, tilt, label, extra=()):
    """Control lines of one operating point at the codes of settings, with the main latches
    tilted to symbol and the post latches to previous, then its label, pad levels and the lines
    of extra."""
    steps = [f"alter vcode_{node} = {setup.vdd * bit}" for node, bit in codes.code_nodes(settings)]
    for latches, held in ((MAIN_LATCHES, symbol), (POST_LATCHES, previous)):
        msb, lsb = symbol_bits(held)
        steps += [f"alter itilt_{node} = {tilt if msb == 0 else -tilt}" for node in latches["msb"]]
        steps += [f"alter itilt_{node} = {tilt if lsb == 0 else -tilt}" for node in latches["lsb"]]
    return steps + ["op", f'echo "{label}"', "print v(padp)-v(padn)", "print v(padp)+v(padn)", *extra]


def held_deck(setup, settings, steps, title, tilt=TILT_A):
    """The driver into the far-end 100 ohm with the clocks still and every latch tilted, and the
    operating points that steps hold."""
    tilts = "".join(f"Itilt_{node} 0 xtx.{node} {tilt}\n" for node in LATCHES)
    control = "\n".join(steps)
    return f"""{deck_head(setup, title, [*DRIVER_FILES, CHANNEL[1]])}
* The first operating point at ss, 0.665 V, 105 C with R -15 % failed the plain Newton start, both
* kinds of gmin stepping and source stepping, while a start in gmin stepping converges, so every
* held deck starts there.
.options noopiter
{driver(setup, [0] * 8, settings, start_tilt=False)}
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


def levels_deck(setup, settings, trims, tilt=TILT_A, states=STATES, name="trim", extra=()):
    """Operating points of the driver into the far-end 100 ohm, each state at each trim code (or
    each code of the register that name gives), with the clocks still and every latch tilted to
    the sign that its state asks for. The lines of extra follow the pad levels of every state."""
    steps = []
    for code in trims:
        for symbol, previous in states:
            steps += held_steps(setup, dict(settings, **{name: code}), symbol, previous, tilt,
                                f"level {name} {code} symbol {symbol} after {previous}", extra)
    return held_deck(setup, dict(settings, **{name: trims[0]}), steps, "Larix static levels at the pads", tilt)


LEVEL_LINE = (r"^level {name} (\d+) symbol (\d) after (\d)\s*\n\s*v\(padp\)-v\(padn\) = (\S+)\s*\n"
              r"\s*v\(padp\)\+v\(padn\) = (\S+)")


def read_states(text, trims, states=STATES, name="trim"):
    """Pad difference and sum of every state at each code (a trim code, or the code that name
    labels), from the operating points' log."""
    found = {}
    for match in re.finditer(LEVEL_LINE.format(name=name), text, re.MULTILINE):
        trim, symbol, previous = (int(group) for group in match.groups()[:3])
        found[(trim, symbol, previous)] = (float(match.group(4)), float(match.group(5)))
    values = {}
    for trim in trims:
        for symbol, previous in states:
            if (trim, symbol, previous) not in found:
                raise ValueError(f"no pad level for symbol {symbol} after {previous} at {name} code {trim}")
            pair = found[(trim, symbol, previous)]
            if not all(np.isfinite(pair)):
                raise ValueError(f"the pad level of symbol {symbol} after {previous} at {name} code {trim} "
                                 "is not a number")
        values[trim] = {state: found[(trim, *state)] for state in states}
    return values


def held_states(values):
    """Whether every state's pad difference is nearly the negative of its complement's, as it is
    when every latch holds the sign it was tilted to. The levels need not rise, since a faulty
    segment may put them out of order.

    A post latch on the wrong side moves its state by the MSB tap, 8 to 9 % of the span at PAM4
    FFE code 3 and more at higher codes, while held states agree with their complements within 1.3 % once the offset
    that every state shares is taken out, so the bound is 3 % about that common offset. The
    common offset itself is 1 to 7 mV at the slow corners with the clocks standing still, and
    one past 10 % of the span is taken as a driver that is not odd.
    """
    differences = {state: pair[0] for state, pair in values.items()}
    span = max(differences.values()) - min(differences.values())

    # NRZ states use symbols 0 and 2 alone, so a state's complement is about the highest symbol
    top = max(max(state) for state in differences)
    sums = [value + differences[(top - state[0], top - state[1])] for state, value in differences.items()]
    common = float(np.median(sums))
    return span > 0 and abs(common) < 0.1 * span and all(abs(value - common) < 0.03 * span for value in sums)


def static_states(setup, settings, trims, folder, states=STATES, name="trim", tilts=(TILT_A, 3 * TILT_A),
                  extra=()):
    """Every state at the codes trims (or at the codes of the register that name gives). An
    operating point that needs source stepping can land with a latch in the other state (seen at
    ss, code 28, symbol 0), so a code whose states are not odd about zero runs once more with
    the second, larger tilt."""
    return static_run(setup, settings, trims, folder, states, name, tilts, extra)[0]


def static_run(setup, settings, trims, folder, states=STATES, name="trim", tilts=(TILT_A, 3 * TILT_A), extra=()):
    """static_states, with the log of the run whose states held, which also holds the lines that
    extra printed for every state."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, tilt in enumerate(tilts):
        path = folder / ("levels.sp" if attempt == 0 else "levels_tilted.sp")
        path.write_text(levels_deck(setup, settings, trims, tilt, states, name, extra))
        spice.run(path, folder)
        text = path.with_suffix(".log").read_text(errors="replace")
        values = read_states(text, trims, states, name)
        if all(held_states(found) for found in values.values()):
            return values, text
    bad = next(code for code, found in values.items() if not held_states(found))
    shown = {f"{symbol}|{previous}": round(pair[0] * 1e3, 1) for (symbol, previous), pair in values[bad].items()}
    raise ValueError(f"static levels at {name} code {bad} do not hold their states: {shown} mV")


def states_at(setup, settings, trims, folder, states=STATES):
    """Every state at each code, one ngspice run a code, run side by side."""
    values = {}
    if not trims:
        return values
    with ThreadPoolExecutor(len(trims)) as pool:
        runs = [pool.submit(static_states, setup, settings, [code], Path(folder) / f"code{code}", states)
                for code in trims]
        for run in runs:
            values.update(run.result())
    return values


def held_levels(values):
    """The four held levels of each code, level 0 first."""
    return {code: np.array([found[state][0] for state in HELD]) for code, found in values.items()}


def levels_at(setup, settings, trims, folder):
    """The four held levels at each code."""
    return held_levels(states_at(setup, settings, trims, folder, HELD))


# Level training

class Training(NamedTuple):
    logic: object
    states: dict
    means: np.ndarray
    trip_v: float
    common_mode_v: float


def pattern_mean(levels, pattern):
    """Mean of a repeating symbol pattern over held levels, as the logic bench models it."""
    return float(np.mean([levels[symbol] for symbol in pattern]))


def pattern_means(found):
    """The low-passed pad difference of each training pattern, the mean of its four UIs. Each UI
    is the state of its symbol after the one before, because the tap subtracts that one."""
    difference = {state: pair[0] for state, pair in found.items()}
    first = (difference[(3, 1)] + difference[(1, 3)] + 2 * difference[(1, 1)]) / 4
    second = (difference[(0, 2)] + difference[(2, 0)] + 2 * difference[(2, 2)]) / 4
    return np.array([first, second])


def interpolate_rows(rows):
    """A row of values at every trim code, straight between the codes that were run and along
    the outer segments beyond them.

    The LSB tail is a current DAC, so every level moves nearly straight with the code (the
    level tables' first pattern's mean steps by about 1 mV a code), and far from the crossing
    only the sign of an answer matters.
    """
    run = sorted(rows)
    if len(run) < 2:
        raise ValueError(f"the static levels need two codes at least, got {run}")
    table = np.array([rows[code] for code in run], dtype=float)
    codes_all = np.arange(TRIM_CODES)
    columns = []
    for column in range(table.shape[1]):
        values = np.interp(codes_all, run, table[:, column])
        for side, (first, second) in (("low", (0, 1)), ("high", (-2, -1))):
            slope = (table[second, column] - table[first, column]) / (run[second] - run[first])
            beyond = codes_all < run[0] if side == "low" else codes_all > run[-1]
            anchor = 0 if side == "low" else -1
            values[beyond] = table[anchor, column] + slope * (codes_all[beyond] - run[anchor])
        columns.append(values)
    return np.column_stack(columns)


def interpolate_levels(levels):
    return interpolate_rows(levels)


def comparator_tables(means, trip_v):
    """The level comparator's answer at each code for both patterns, from the mean at its input
    (one row a code, the first pattern's mean and the second's). trip_v is its input-referred
    trip, the difference at which it turns high."""
    high_a = [bool(row[0] > trip_v) for row in means]
    high_b = [bool(row[1] > trip_v) for row in means]
    return high_a, high_b


def crossing(low, high, low_code, high_code, trip_v):
    """Code at which the first pattern's mean meets the trip, on the straight line between two
    codes whose pattern means are low and high."""
    below, above = low[0] - trip_v, high[0] - trip_v
    if above == below:
        return float(low_code)
    return low_code + (high_code - low_code) * below / (below - above)


# The training runs operating points at two codes around the crossings seen over the corners,
# and one more where the crossing falls more than two codes outside them.
TRAINING_CODES = (12, 20)


def first_states(setup, settings, folder, states=PATTERN_STATES):
    return states_at(setup, settings, list(TRAINING_CODES), folder, states)


def estimate_crossing(found, trip_v):
    """Code at which the first pattern's mean meets the trip, on the line through the codes run."""
    means = means_table(found)
    low, high = TRAINING_CODES
    return crossing(means[low], means[high], low, high, trip_v)


def training_states(setup, settings, folder, trip_v, first, states=PATTERN_STATES):
    """The states at the training codes (first), and at the nearest code to the crossing when it
    falls more than two codes outside them."""
    found = dict(first)
    estimate = float(np.clip(estimate_crossing(first, trip_v), 0, TRIM_CODES - 1))
    low, high = TRAINING_CODES
    if not low - 2 <= estimate <= high + 2:
        found.update(states_at(setup, settings, [int(round(estimate))], folder, states))
    return found


def means_table(states):
    return interpolate_rows({code: pattern_means(found) for code, found in states.items()})


def trained_code(means, trip_v, folder):
    """larix_level_cal on the comparator answers that the pattern means and trip_v give."""
    from larix import rtl

    high_a, high_b = comparator_tables(means, trip_v)
    return rtl.level_train(high_a, high_b, folder, start_code=codes.DEFAULTS["trim"])


def train(setup, settings, folder):
    """The level comparator's trip at the pads' common mode, the pattern means, and
    larix_level_cal run on the comparator's answers."""
    from larix import level_sense

    folder = Path(folder)
    first = first_states(setup, settings, folder / "levels", STATES)
    common_mode = float(np.mean([pair[1] for found in first.values() for pair in found.values()])) / 2
    trip = level_sense.trip_v(setup, folder / "trip", common_mode)
    states = training_states(setup, settings, folder / "levels", trip, first, STATES)
    means = means_table(states)
    return Training(trained_code(means, trip, folder / "logic"), states, means, trip, common_mode)


def dc_figures(levels, trim, prefix=""):
    """The four static levels and their RLM at the chosen code, and, where the untrimmed code
    was run, the compression of the outer levels against the line through the inner ones."""
    chosen = levels[trim]
    figures = {f"{prefix}dc_level{symbol}_mv": value * 1e3 for symbol, value in enumerate(chosen)}
    if np.all(np.diff(chosen) > 0):
        figures[f"{prefix}dc_rlm"] = pam4.rlm(chosen)
    if NOMINAL_TRIM in levels and np.all(np.diff(levels[NOMINAL_TRIM]) > 0):
        figures[f"{prefix}dc_compression_pct"] = measure.outer_compression(levels[NOMINAL_TRIM]).worst_pct
    return figures


def transmitter_codes(setup):
    """The termination code that calibration finds at this corner and the PAM4 FFE code that the
    model chose at ss, with the register defaults of the feedback codes."""
    from larix import calibration

    _, found = calibration.calibrate(setup, setup.folder / "calibration")
    return pam4_settings(found.code), int(found.cal_fail)


def pam4_settings(term):
    from larix import model

    return dict(codes.defaults(), term=term, ffe=model.read_pam4_code_file(), mode=codes.MODES["pam4"])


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
    figures = {
        "symbol_errors": errors,
        "symbols_checked": len(sent),
        "latency_ui": offset,
        "center_s": center,
    }
    # Levels out of order have no eyes, and the rows that read them then fail for want of a figure
    if not np.all(np.diff(levels) > 0):
        return figures, None
    found = pam4.eyes(time, vfar, UI, center, sent, levels)
    figures.update({
        "rlm": found.rlm,
        "eye_height_mv": found.height * 1e3,
        "eye_width_ui": found.width,
    })
    for index, result in enumerate(found.eyes):
        figures[f"eye{index}_height_mv"] = result.height * 1e3
        figures[f"eye{index}_width_ui"] = result.width
    for symbol, level in enumerate(levels):
        figures[f"level{symbol}_mv"] = level * 1e3
    return figures, found


# Levels set by currents into the termination: the tap_dac sinks give 7.5 mA at FFE code 0 and
# each FFE unit moves 0.27 mA from the main tails to the legs, so a held symbol carries 0.54 mA
# less a code. Into 50 ohm a side and the far-end 100 ohm the outer level is 25 ohm times that.
DESIGN_PAD_MA = 7.5
UNIT_MA = 0.27
LEVEL_OHM = 25.0


def design_outer_level_v(ffe_code):
    return LEVEL_OHM * (DESIGN_PAD_MA - 2 * UNIT_MA * ffe_code) * 1e-3


def level_figures(levels, trim, ffe_code):
    """Outer level at the pads against its design value, and the static RLM with no trim."""
    chosen = levels[trim]
    outer = (chosen[3] - chosen[0]) / 2
    design = design_outer_level_v(ffe_code)
    figures = {"outer_level_mv": outer * 1e3, "outer_level_design_mv": design * 1e3,
               "outer_level_error_pct": 100 * (outer / design - 1)}
    untrimmed = levels[NOMINAL_TRIM]
    if np.all(np.diff(untrimmed) > 0):
        figures["untrimmed_rlm"] = pam4.rlm(untrimmed)
    return figures


def segment_run(setup, settings):
    """The segments' figures, and the pulse of both segments, which is the model's PAM4 pulse at
    the lane's codes."""
    from larix import model

    pulses = model.run_segment_pulses(setup, setup.folder / "segments", settings, min(3, spice.WORKERS))
    found = model.segment_figures(pulses)
    figures = {"superposition_error_pct": found.superposition_error_pct, "segment_skew_ps": found.skew_s * 1e12}
    return figures, pulses["both"]


def ami_agreement(setup, settings, symbols, height_mv, width_ui):
    """Far-end eye of the bench's symbols from the IBIS buffer's step through the channel and the
    AMI library at the bench's codes, against the transistor eye."""
    from larix import ami, ibis, model

    found = ibis.channel_step(ibis.VIEW_FILE, ami.IBIS_CORNERS[setup.corner], setup, setup.folder / "ibis")
    eyes, errors, _, _ = ami.pam4_ami_eye(found.step.time, found.step.value, found.low_v, symbols, LEAD_SYMBOLS,
                                          CHECKED_SYMBOLS, settings["ffe"], settings["trim"], setup.corner)
    return {
        "ami_height_mv": eyes.height * 1e3,
        "ami_width_ui": eyes.width,
        "ami_rlm": eyes.rlm,
        "ami_symbol_errors": errors,
        "ami_height_error_pct": model.error_pct(eyes.height * 1e3, height_mv),
        "ami_width_error_pct": model.error_pct(eyes.width, width_ui),
    }


def energy(setup, data, window):
    """Total from the supplies, and each block from its own ground return, a bit at 32 Gb/s."""
    supplied, by_block = measure.block_energy(data, SUPPLIES, setup.vdd, window[0], window[1], BIT_RATE)
    figures = {"energy_pj_per_bit": supplied["total"]}
    figures.update({f"energy_{name}_pj_per_bit": value for name, value in by_block.items()})
    return figures


def skew(data, window):
    """Mean time from each main-mux crossing to the LSB-mux crossing in the same UI."""
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    mainp, mainn, lsbp, lsbn = (data[probe] for probe in MUX_PROBES)
    msb_times, _ = measure.crossings(time[inside], (mainp - mainn)[inside])
    lsb_times, _ = measure.crossings(time[inside], (lsbp - lsbn)[inside])
    delays = []
    for instant in msb_times:
        near = np.abs(lsb_times - instant) < 0.5 * UI
        if np.count_nonzero(near) == 1:
            delays.append(lsb_times[near][0] - instant)
    if len(delays) < 8:
        raise ValueError(f"only {len(delays)} MSB and LSB crossings share a UI")
    return float(np.mean(delays))


def run_pam4(setup, plot=None, held=None):
    """The PAM4 lane at one corner, calibrated and trained there, or on the term and trim codes
    that held gives, as a lane trained at another temperature would run."""
    from larix import ami, model

    if held:
        settings, cal_fail, training = pam4_settings(held["term"]), 0, None
        trim = held["trim"]
        codes_run = sorted({trim, NOMINAL_TRIM})
        levels = levels_at(setup, dict(settings, trim=trim), codes_run, setup.folder / "levels")
    else:
        settings, cal_fail = transmitter_codes(setup)
        training = train(setup, settings, setup.folder / "training")
        trim = training.logic.code
        # the held states of the training's codes give the static levels, straight between them
        table = interpolate_levels(held_levels(training.states))
        levels = {code: table[code] for code in (trim, NOMINAL_TRIM)}
    settings["trim"] = trim

    symbols = symbol_stream()
    msb, lsb = pam4.lanes_from_symbols(symbols)
    stop = FIRST_PHASE + symbols.size * UI
    deck = setup.folder / "pam4.sp"
    deck.write_text(lane_deck(setup, msb, settings, stop, lsb_bits=lsb, data="pam4.dat", extra_vectors=MUX_PROBES,
                              title="Larix PAM4, PRBS7 symbols through the package channel"))
    # The segments' pulse runs go beside the lane, which takes longer. The run of both segments
    # is the model's PAM4 pulse at the lane's codes, so the agreement rows take it too.
    with ThreadPoolExecutor(2) as pool:
        lane_run = pool.submit(spice.run, deck, setup.folder)
        segments = pool.submit(segment_run, setup, settings)
        lane_run.result()
        segment_figures, both_pulse = segments.result()

    names = ["vfar", "v(padp)", "v(padn)"] + PROBES + MUX_PROBES
    names += [f"i(vdd_{name})" for name in SUPPLIES] + [f"i(vss_{name})" for name in RETURNS]
    data = waveform.read_wrdata(setup.folder / "pam4.dat", names)
    figures, found_eyes = analyse(symbols, data)
    start = FIRST_PHASE + LEAD_SYMBOLS * UI
    window = (start, start + CHECKED_SYMBOLS * UI)
    figures.update(energy(setup, data, window))
    figures["msb_lsb_skew_ps"] = skew(data, window) * 1e12
    figures.update(dc_figures(levels, trim))
    figures.update(level_figures(levels, trim, settings["ffe"]))
    figures.update(segment_figures)
    if training:
        found = training.logic
        # a first search that fails leaves no second
        if found.second_code is not None:
            figures["trim_second_code"] = found.second_code
        figures.update(level_fail=int(found.level_fail), trim_first_code=found.first_code, level_steps=found.steps,
                       level_training_us=found.word_clocks * WORD_CLOCK_S * 1e6,
                       level_trip_mv=training.trip_v * 1e3, level_common_mode_v=training.common_mode_v)
    if setup.corner in AGREEMENT_CORNERS and found_eyes:
        figures.update(model.pam4_agreement(setup, setup.folder / "model", settings, symbols, LEAD_SYMBOLS,
                                            CHECKED_SYMBOLS, figures["eye_height_mv"], figures["eye_width_ui"],
                                            pulse=both_pulse))

    # The views carry the locked corners alone, so a crossing has no AMI figures
    if setup.corner in ami.IBIS_CORNERS and found_eyes:
        figures.update(ami_agreement(setup, settings, symbols, figures["eye_height_mv"], figures["eye_width_ui"]))
    figures.update(term_code=settings["term"], ffe_code=settings["ffe"], trim_code=trim, cal_fail=cal_fail)
    if plot and found_eyes:
        measure.plot_eye(data["time"], data["vfar"], UI, figures["center_s"], plot,
                         f"Far-end PAM4 eye, benches/bench.py pam4 at {setup.corner}\n{CHECKED_SYMBOLS} PRBS7 "
                         f"symbols at 16 GBd, trained trim code {trim}, schematic, driver wire loads x{setup.wiring:g}",
                         count=CHECKED_SYMBOLS)
    return figures


# Level tables of the logic bench

TABLE_CODES = sorted(set(range(0, TRIM_CODES, 4)) | {TRIM_CODES - 1})
TABLE_COMMAND = "python3 benches/pam4_lane.py tables"


def odd_part(table):
    """Each row's levels made odd about zero, level k as (level k - level 3-k) / 2.

    With the clocks standing still the held levels at ss carry a common offset of about 1.3 mV
    that the clocked driver does not show (0.2 mV in the incident wave of the segments' pulse
    runs), and the logic bench's chopped search would read it as a level error. The tables keep
    the odd part, which the held states of both patterns share with the clocked lane.
    """
    table = np.asarray(table, dtype=float)
    return (table - table[:, ::-1]) / 2


def corner_levels(setup, settings, workers):
    """Held levels at the table's codes, a few codes at a time, straight between, their odd part."""
    levels = {}
    for index in range(0, len(TABLE_CODES), workers):
        levels.update(levels_at(setup, settings, TABLE_CODES[index:index + workers], setup.folder / "levels"))
    return odd_part(interpolate_levels(levels))


def level_tables(corners, run, workers):
    """Static levels at every fourth trim code and the last, at each corner, straight between."""
    def one(corner):
        setup = spice.Setup(corner, Path(run) / corner, from_signoff=False)
        settings, cal_fail = transmitter_codes(setup)
        if cal_fail:
            raise RuntimeError(f"calibration failed at {corner}")
        table = corner_levels(setup, settings, workers)
        return {"term_code": settings["term"], "ffe_code": settings["ffe"], "run_codes": TABLE_CODES,
                "levels_mv": [[round(value * 1e3, 3) for value in row] for row in table]}

    return {corner: one(corner) for corner in corners}


# PAM4 fit of the AMI model

AMI_FIT_COMMAND = "python3 benches/pam4_lane.py ami-fit"


def ami_corner(corner, run, workers):
    """One corner's PAM4 fit: the calibrated lane's held levels at the table's codes, the pulse
    runs of both segments in PAM4 drive at every FFE code, and the NRZ code-0 run that the IBIS
    buffer stands for."""
    from larix import ami, model

    setup = spice.Setup(corner, Path(run) / corner, from_signoff=False)
    settings, cal_fail = transmitter_codes(setup)
    if cal_fail:
        raise RuntimeError(f"calibration failed at {corner}")
    settings["trim"] = model.read_pam4_trim()
    table = corner_levels(setup, settings, workers)
    pulses = model.run_pulses(setup, setup.folder / "pam4_pulses", settings, ami.FFE_CODES, workers, "pam4")
    reference = model.run_pulses(setup, setup.folder / "nrz_pulse", settings, [0], 1, "nrz")[0]
    fits = ami.fit_pam4_codes(reference, pulses)
    return ami.Pam4Corner(corner, settings["term"], setup.wiring, fits, table,
                          ami.level_placement(table, settings["trim"]), float(reference.response.max()))


def ami_fit(run, workers):
    from larix import ami, model

    command = f"{AMI_FIT_COMMAND} --run {spice.shown_folder(run)} --workers {workers}"
    corners = {corner: ami_corner(corner, run, workers) for corner in ami.CORNERS}
    default_code, default_trim = model.read_pam4_code_file(), model.read_pam4_trim()
    filters, levels = ami.pam4_header_values(corners)
    ami.PAM4_HEADER.write_text(ami.pam4_header_text(filters, levels, default_code, default_trim, command))
    ami.PAM4_FIT_FILE.write_text(ami.pam4_fit_record(corners, default_code, default_trim, TABLE_CODES, command))
    ami.build_library()
    for name, found in corners.items():
        print(f"term_code_{name} = {found.term}")
        for code, fit in found.fits.items():
            print(f"{name} code {code}: main {fit.main_weight:.4f} at {fit.main_time * 1e12:.2f} ps, "
                  f"tap {fit.tap_weight:+.4f} at {fit.tap_time * 1e12:.2f} ps, residual {fit.residual_v[0] * 1e3:.2f} mV")
        placed = found.levels[default_trim]
        print(f"{name} trim {default_trim} levels {' '.join(f'{value:+.4f}' for value in placed)}, "
              f"rlm {pam4.rlm(placed):.4f}")
    return 0


def main(argv=None):
    import argparse
    import json

    parser = argparse.ArgumentParser(description="generators from the static and pulse runs of the PAM4 drive")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="level tables of the logic bench")
    tables.add_argument("--run", required=True)
    tables.add_argument("--out", default=str(ROOT / "tests" / "cases" / "level_tables.json"))
    tables.add_argument("--workers", type=int, default=2)
    fit = commands.add_parser("ami-fit", help="PAM4 filters and level placement of the AMI model")
    fit.add_argument("--run", required=True)
    fit.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.command == "ami-fit":
        try:
            return ami_fit(args.run, args.workers)
        except (spice.SimulationError, ValueError, OSError, RuntimeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    corners = level_tables(["tt", "ss", "ff"], args.run, args.workers)
    document = {"generator": f"{TABLE_COMMAND} (static levels of the schematic at codes "
                             f"{', '.join(map(str, TABLE_CODES))}, straight between, their odd part)",
                "codes": TRIM_CODES, "corners": corners}
    Path(args.out).write_text(json.dumps(document, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
