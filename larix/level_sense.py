"""The level comparator on transistors: its trip at the pads through the low-pass, and its own mismatch."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from larix import calibration, spice

# The level deck holds its own copy of the StrongARM, so its draws never land on the
# calibration comparator's devices and the two can sit in one table of offsets.
COMPARATOR = "level_strongarm"
MISMATCH_CELLS = ("level_sense", COMPARATOR)

# A seed feeds numpy's seed sequence together with this tag, which gives a stream that shares
# nothing with calibration.draw_offsets at the same seed.
SEED_TAG = 4

# one decision a run, from the settled operating point
CLOCK_RISE = 0.1e-9
DECIDE_AT = 1.9e-9
STOP = 2.0e-9
CMOS_EDGE = 20e-12

# bisection of the pad difference
TRIP_RANGE_V = 0.025
HALVINGS = 12

# A transient now and then stops with "timestep too small" on the clock edge. Each attempt
# steps on other time points.
CEILINGS = (20e-12, 7e-12, 3e-12)


class TripError(ValueError):
    pass


# Netlist and draws

def _subcircuit_names(lines):
    return [line.split()[1].lower() for line in lines
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"]


def level_cells(cells):
    """The netlist with a renamed copy of strongarm that only level_sense instantiates."""
    lines = calibration._joined_lines(cells)
    if COMPARATOR in _subcircuit_names(lines):
        raise ValueError(f"the netlist already holds {COMPARATOR}")
    body = calibration._subcircuit_body(cells, "strongarm")
    ports = next(line.split()[2:] for line in lines
                 if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "strongarm")
    copy = [" ".join([".subckt", COMPARATOR, *ports]), *body, f".ends {COMPARATOR}"]

    out = []
    current = None
    pointed = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower() == ".ends":
            current = None
        elif current == "level_sense" and words and words[0][:1].upper() == "X" and words[-1].lower() == "strongarm":
            line = " ".join([*words[:-1], COMPARATOR])
            pointed += 1
        out.append(line)
    if pointed != 1:
        raise ValueError(f"level_sense instantiates strongarm {pointed} times, expected once")
    return "\n".join(out + [""] + copy) + "\n"


def draw_offsets(seed, cells):
    """delvtrand for every device of level_sense and of its own comparator copy."""
    named = level_cells(cells)
    generator = np.random.default_rng([seed, SEED_TAG])
    offsets = {}
    for cell in MISMATCH_CELLS:
        for device, fins in calibration.subcircuit_devices(named, cell):
            offsets[(cell, device)] = float(generator.normal(0.0, calibration.SIGMA_VT / math.sqrt(fins)))
    return offsets


# Decks

def _circuit(setup, cells, pads, swap, clock, after_high):
    """Header, cells and the bench around level_sense, with the two pad sources given as lines."""
    vdd = setup.vdd
    held = (f"v(xlevel.xcomparator.set)={vdd} v(xlevel.xcomparator.reset)=0 v(outp)={vdd} v(outn)=0" if after_high
            else f"v(xlevel.xcomparator.set)=0 v(xlevel.xcomparator.reset)={vdd} v(outp)=0 v(outn)={vdd}")
    return [
        setup.header.rstrip(),
        ".param wireload=1",
        cells.rstrip(),
        "",
        "* Trapezoidal integration rang on the latch nodes, as in the calibration decks.",
        ".options method=gear reltol=1e-4",
        "",
        "* The first Newton pass of the operating point met a zero pivot on a device of the SR",
        "* latch with swap high, and every pass went on to gmin stepping anyway, so it starts there.",
        ".options noopiter",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* The pads are held by sources. Behind the filter's 40 kohm a pad of 25 ohm and 300 fF",
        "* changes nothing, but its small time constant stopped the transient near the trip.",
        *pads,
        "",
        "* swap and clk are held by their sources for the same reason",
        f"Vswap swap 0 {vdd if swap else 0}",
        f"Vclk clk 0 {clock}",
        "",
        "Xlevel padp padn clk swap outp outn vdd 0 level_sense",
        "",
        "* synchroniser flop inputs",
        calibration._device("Nloadpp", "loadp", "outp", "vdd", "vdd", "pmos_lvt", 4),
        calibration._device("Nloadpn", "loadp", "outp", "0", "0", "nmos_lvt", 4),
        calibration._device("Nloadnp", "loadn", "outn", "vdd", "vdd", "pmos_lvt", 4),
        calibration._device("Nloadnn", "loadn", "outn", "0", "0", "nmos_lvt", 4),
        "Cwloadp loadp 0 {0.15f*cfac*wireload}",
        "Cwloadn loadn 0 {0.15f*cfac*wireload}",
        "",
        "* The SR latch holds either answer with clk low. Given as a nodeset, the operating",
        "* point still settled in the middle, so the latch is held at its last answer while",
        "* the operating point is found.",
        f".ic {held}",
        "",
    ]


def trip_deck(setup, cells, common_mode_v, swap=False, ceiling=CEILINGS[0], after_high=False):
    vdd = setup.vdd
    clock = (f"pulse(0 {vdd} {CLOCK_RISE * 1e9:.4f}n {CMOS_EDGE * 1e12:.1f}p {CMOS_EDGE * 1e12:.1f}p "
             f"{STOP * 1e9:.4f}n {2 * STOP * 1e9:.4f}n)")
    # the answer that says the pad difference lies above the trip
    above = "answern > answerp" if swap else "answerp > answern"
    return "\n".join([
        "* Level comparator trip at the pads by bisection, one decision a run",
        *_circuit(setup, cells, [f"Vpadp padp 0 {common_mode_v}", f"Vpadn padn 0 {common_mode_v}"],
                  swap, clock, after_high),
        ".control",
        f"let low = {-TRIP_RANGE_V}",
        f"let high = {TRIP_RANGE_V}",
        "let step = -2",
        f"while step < {HALVINGS}",
        "  if step = -2",
        "    let middle = low",
        "  else",
        "    if step = -1",
        "      let middle = high",
        "    else",
        "      let middle = (low + high)/2",
        "    end",
        "  end",
        f"  let padp = {common_mode_v} + middle/2",
        f"  let padn = {common_mode_v} - middle/2",
        "  alter vpadp dc = $&padp",
        "  alter vpadn dc = $&padn",
        f"  tran 1p {STOP * 1e9:.4f}n 0 {ceiling * 1e12:.0f}p",
        f"  meas tran answerp find v(outp) at={DECIDE_AT * 1e9:.4f}n",
        f"  meas tran answern find v(outn) at={DECIDE_AT * 1e9:.4f}n",
        "  echo \"decision $&step $&middle $&answerp $&answern\"",
        "  if step >= 0",
        f"    if {above}",
        "      let high = middle",
        "    else",
        "      let low = middle",
        "    end",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "echo \"larix run complete\"",
        ".endc",
        ".end",
        "",
    ])


def staircase_deck(setup, cells, common_mode_v, levels, period, ceiling=CEILINGS[0], after_high=False):
    """One decision at the end of each period, the pad difference stepped at its start."""
    vdd = setup.vdd
    half = min(STOP, period / 2)
    points = {"p": [], "n": []}
    for index, level in enumerate(levels):
        start = index * period
        for side, sign in (("p", 1), ("n", -1)):
            value = common_mode_v + sign * level / 2
            if index:
                points[side].append(f"{start * 1e9:.4f}n {common_mode_v + sign * levels[index - 1] / 2:.7f}")
                points[side].append(f"{(start + CMOS_EDGE) * 1e9:.4f}n {value:.7f}")
            else:
                points[side].append(f"0 {value:.7f}")
    clock = (f"pulse(0 {vdd} {(period - half) * 1e9:.4f}n {CMOS_EDGE * 1e12:.1f}p {CMOS_EDGE * 1e12:.1f}p "
             f"{(half - 2 * CMOS_EDGE) * 1e9:.4f}n {period * 1e9:.4f}n)")
    pads = [f"Vpad{side} pad{side} 0 pwl({' '.join(points[side])})" for side in ("p", "n")]
    lines = ["* Level comparator decisions on a staircase at the pads, one a period",
             *_circuit(setup, cells, pads, False, clock, after_high),
             ".control",
             f"tran 1p {len(levels) * period * 1e9:.4f}n 0 {ceiling * 1e12:.0f}p"]
    for index, level in enumerate(levels):
        at = index * period + period - half + DECIDE_AT - CLOCK_RISE
        lines += [f"meas tran answerp find v(outp) at={at * 1e9:.4f}n",
                  f"meas tran answern find v(outn) at={at * 1e9:.4f}n",
                  f"echo \"decision {index} {level:.9e} $&answerp $&answern\""]
    lines += ["echo \"larix run complete\"", ".endc", ".end", ""]
    return "\n".join(lines)


# Reading the runs

DECISION = re.compile(r"^decision\s+(-?\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def decisions(text, vdd):
    """(step, pad difference, outp high) of every decision line; an undecided one fails."""
    rows = DECISION.findall(text)
    if not rows:
        raise TripError("the run printed no decision")
    found = []
    for step, middle, high, low in rows:
        try:
            middle, high, low = float(middle), float(high), float(low)
        except ValueError:
            raise TripError(f"decision {step} is not a number") from None
        if high > 0.9 * vdd and low < 0.1 * vdd:
            found.append((int(step), middle, True))
        elif low > 0.9 * vdd and high < 0.1 * vdd:
            found.append((int(step), middle, False))
        else:
            raise TripError(f"comparator undecided at {1e3 * middle:.4f} mV: outp {high:.3f} V, outn {low:.3f} V")
    return found


def read_trip(text, vdd, swap=False):
    """The pad difference at which outp flips, from the decisions a bisection run printed.

    With swap low outp is high above the trip, with swap high below it.
    """
    found = decisions(text, vdd)
    steps = [step for step, _, _ in found]
    if steps != list(range(-2, HALVINGS)):
        raise TripError(f"the run printed decisions {steps}, expected -2 to {HALVINGS - 1}")
    above = [(middle, high != swap) for _, middle, high in found]
    if not (math.isclose(above[0][0], -TRIP_RANGE_V) and math.isclose(above[1][0], TRIP_RANGE_V)):
        raise TripError("the first two decisions are not at the ends of the range")
    if above[0][1] or not above[1][1]:
        raise TripError(f"the trip lies outside +-{1e3 * TRIP_RANGE_V:.0f} mV, or the comparator answers the wrong way")

    low, high = -TRIP_RANGE_V, TRIP_RANGE_V
    for middle, over in above[2:]:
        if not math.isclose(middle, (low + high) / 2, rel_tol=0, abs_tol=1e-5 * TRIP_RANGE_V):
            raise TripError(f"decision at {1e3 * middle:.4f} mV is not the middle of the bracket")
        if over:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def read_staircase(text, vdd, levels):
    """The pad difference halfway between the two steps where outp changes, once only."""
    found = decisions(text, vdd)
    if [step for step, _, _ in found] != list(range(len(levels))):
        raise TripError(f"the run printed {len(found)} decisions for {len(levels)} steps")
    for (_, printed, _), level in zip(found, levels):
        if not math.isclose(printed, level, rel_tol=1e-6, abs_tol=1e-12):
            raise TripError(f"the run printed a step of {printed} V where {level} V was written")
    answers = [high for _, _, high in found]
    flips = [index for index in range(1, len(answers)) if answers[index] != answers[index - 1]]
    if len(flips) != 1:
        raise TripError(f"the answer changes {len(flips)} times on the staircase, not once")
    return (levels[flips[0] - 1] + levels[flips[0]]) / 2


# Runs

def _attempts(folder, name, write, read):
    stops = []
    for attempt, ceiling in enumerate(CEILINGS):
        deck = folder / f"{name}{attempt or ''}.sp"
        deck.write_text(write(ceiling))
        try:
            text = spice.run(deck, folder)
        except spice.SimulationError as error:
            calibration._stopped(error, deck.with_suffix(".log"))
            stops.append(str(error))
            continue
        return read(text)
    raise spice.SimulationError("every attempt stopped: " + "; ".join(stops))


def _cells(setup, offsets):
    cells = level_cells(setup.cells)
    return calibration.apply_offsets(cells, offsets) if offsets else cells


def trip_v(setup, folder, common_mode_v, offsets=None, swap=False, after_high=False):
    """Input-referred trip of level_sense in volts at the setup's corner.

    A positive trip means outp needs padp above padn by that much with swap low. With swap
    high the pads are exchanged behind the filter, so the trip moves to minus the comparator's
    offset, and half the sum of both trips is what chopping leaves. Every decision starts from
    the settled filter with the latch holding a low answer (a high one with after_high).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = _cells(setup, offsets)
    name = "level_trip" + ("_swap" if swap else "") + ("_after_high" if after_high else "")
    return _attempts(folder, name,
                     lambda ceiling: trip_deck(setup, cells, common_mode_v, swap, ceiling, after_high),
                     lambda text: read_trip(text, setup.vdd, swap))


def staircase_trip_v(setup, folder, common_mode_v, levels, period, offsets=None, after_high=False):
    """The trip as a clocked staircase at the pads finds it, one decision a period."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = _cells(setup, offsets)
    name = f"level_staircase_{period * 1e9:g}ns"
    return _attempts(folder, name,
                     lambda ceiling: staircase_deck(setup, cells, common_mode_v, levels, period, ceiling, after_high),
                     lambda text: read_staircase(text, setup.vdd, levels))


# Trips at one corner

STAIRCASE_STEP_V = 20e-6
STAIRCASE_STEPS = 10
LOGIC_STEP = 64e-9
FAST_CLOCK = 4e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description="trips of level_sense at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--run", required=True, help="run folder")
    args = parser.parse_args(argv)
    setup = spice.Setup(args.corner, args.run, from_signoff=False)
    folder = Path(args.run)
    common_mode = setup.vdd - 0.2
    try:
        figures = {}
        for name, shift in (("low", -0.05), ("", 0.0), ("high", 0.05)):
            figures[f"trip{'_cm_' + name if name else ''}_mv"] = 1e3 * trip_v(
                setup, folder / f"cm{1e3 * (common_mode + shift):.0f}", common_mode + shift)
        trip = figures["trip_mv"] / 1e3
        figures["trip_after_high_mv"] = 1e3 * trip_v(setup, folder / "after_high", common_mode, after_high=True)
        swapped = trip_v(setup, folder / "swap", common_mode, swap=True)
        figures["trip_swap_mv"] = 1e3 * swapped
        figures["chopped_mv"] = 1e3 * (trip + swapped) / 2

        # the logic's step against a clock sixteen times faster, on the same staircase
        levels = [trip + STAIRCASE_STEP_V * step for step in range(-STAIRCASE_STEPS, STAIRCASE_STEPS + 1)]
        for period in (LOGIC_STEP, FAST_CLOCK):
            figures[f"trip_staircase_{period * 1e9:g}ns_mv"] = 1e3 * staircase_trip_v(
                setup, folder / f"staircase_{period * 1e9:g}ns", common_mode, levels, period)
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"common_mode_v = {common_mode:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
